# lanedrive: quadrature and duty over mismatch

## What was seen

With the design of `doc/notes/lanedrive-duty.md`, the far lane holds its rows at tt, ss and ff,
but not over the ten mismatch samples (`signoff sim signoff/akaquadclock.toml lanes --corner tt
--samples 10 -j 2` at commit 942588d):

| Far lane, 10 samples at tt | Value | Row |
|---|---|---|
| spacing error, rising edges | 2.75 to 7.06 ps, 8 samples over | at most 3 ps |
| spacing error, differential | 2.11 to 7.22 ps | printed |
| duty cycle | 45.93 to 52.36%, 4 of 40 outside | 48 to 52% |
| lane-to-lane skew, worst phase | 4.22 to 6.36 ps (3.41 ps without mismatch) | printed |

The two worst samples were run again in ngspice with every stage written out, and the
differential spacing error read at each point between 11.1 and 12.5 ns:

| Sample | converter output (ck) | phase buffer output | far end of the spine | lane 1 | lane 4 |
|---|---|---|---|---|---|
| 10 | 1.97 ps | 2.45 | 1.98 | 4.31 | 4.24 |
| 8 | 1.22 | 2.67 | 3.44 | 5.22 | 6.90 |

The converters alone, before any stage of the lane drive, already give a rising-edge spacing
error of 1.18 to 2.72 ps over the same ten samples (ck0 to ck270 of the quadrature bench,
commit 942588d, read over its last window). That leaves 0.3 ps in the worst sample for the
phase buffers, the spine drivers and the lane buffers together.

## Cause

Every stage after the divider is a minimum-length inverter (two in cml2cmos, four in the phase
buffer, the spine driver, two in the lane buffer), and each adds its own spread of rise and fall
delay. The converters already give up to 2 ps, the spine up to 3.4 ps, and the lane buffers 1 to
3.5 ps more, different in each lane, so the lanes disagree by up to 3 ps beyond the spine's RC.
Sample 8 run with the kit's length mismatch set to zero gave 2.81 ps at lane 4, and with its
threshold mismatch set to zero 3.31 ps. The other random draws move as well, so this is only a
rough split, but both terms count.

## Mismatch budget

### What the kit draws

The low-voltage MOS mismatch of the kit (`sg13g2_moslv_mismatch.lib`, used through the
`mos_tt_mismatch` section of the corner library) draws four offsets for every instance:

| Parameter | NMOS | PMOS | Scales with |
|---|---|---|---|
| threshold, `delvto` | 3.9 mV | 2.2 mV | 1/sqrt(W L), W and L in um |
| mobility, `factuo` | 0.5% | 0.33% | 1/sqrt(W L) |
| channel length, `dl` | 2 nm | 2 nm | nothing, one draw an instance |
| channel width, `dw` | 4 nm | 4 nm | nothing, one draw an instance |

The first two are the usual area terms. The length draw is not, and at 0.13 um it is 1.5% of
the channel on every device, however wide. An inverter test at tt (2/4 um at 0.13 um into 8 fF
and the next inverter, the widths scaled with L to keep W/L) gives the delay shift for a 2 nm
longer channel:

| L (um) | falling edge (NMOS) | rising edge (PMOS) |
|---|---|---|
| 0.13 | 28.5 ps, +0.08 ps | 29.2 ps, +0.59 ps |
| 0.18 | 36.4 ps, +0.12 ps | 49.7 ps, +0.54 ps |
| 0.26 | 53.2 ps, +0.21 ps | 83.4 ps, +0.51 ps |

So the PMOS-driven edges carry the length spread, about 2% of their delay at minimum length,
and a longer channel does not remove it: the shift stays near 0.5 ps while the edge slows.
The threshold term matters only on small devices, such as the lane buffer's first stage.

A 16-finger driver written as one instance gets one length draw for all its fingers. Written
as eight two-finger instances it gets eight, and the Monte Carlo averages them. The layout is
the same either way, so this is a question of how the kit's draw is read, not a change of
circuit. We take one draw for each finger pair, because local length variation comes from
each gate line's own edges. Note that if the kit's 2 nm is meant for a whole device of any
width, the figures below that depend on splitting are optimistic, and the single-instance
figures apply.

### What the rows allow

The spacing row takes the worst of the four quarter-period intervals, and each interval is the
difference of two phases' edge errors. For independent edge errors of sigma s on each phase, a
numerical draw gives:

| s per phase (ps) | median spacing error | typical range over ten samples | chance that all ten are under 3 ps |
|---|---|---|---|
| 0.6 | 1.10 ps | 0.47 to 1.98 ps | 98% |
| 0.8 | 1.47 ps | 0.62 to 2.64 ps | 74% |
| 0.9 | 1.65 ps | 0.69 to 2.98 ps | 52% |
| 1.0 | 1.84 ps | 0.77 to 3.31 ps | 30% |
| 1.2 | 2.20 ps | 0.92 to 3.99 ps | 7% |
| 1.6 | 2.93 ps | 1.23 to 5.29 ps | 0.1% |

So the whole path, divider to far lane, must stay near 0.8 ps per phase. The converters alone
give 1.18 to 2.72 ps over the ten samples (quadrature bench, commit 942588d), which is
s = 0.8 ps, the whole budget.

### Lane drive spread by stage

A Monte Carlo deck (not committed) drives eight copies of the lane drive, each with its 16
samplers, from ideal four-phase pulses with 35 ps edges at tt, so only the lane drive's own
devices vary. Switching the kit's draws on one group of devices at a time (`mm_ok`) splits the
spread of the far lane's rising edges:

| Group | as built (commit df5615b) | first stage doubled, finger pairs split (see below) |
|---|---|---|
| spine driver, at the line | 0.59 ps | 0.35 ps |
| spine driver, at lane 4 (it also moves the line's edge rate) | 0.84 ps | 0.49 ps |
| lane buffer first stage | 0.60 ps | 0.46 ps |
| cross-coupled pair | 0.16 ps | 0.06 ps |
| output stage | 0.79 ps | 0.29 ps |
| sum of squares | 1.31 ps | 0.74 ps |
| all draws at once | 1.43 to 1.57 ps | 0.66 ps |

The second column is the 8/16 um first stage of commit 48681f2 with four-instance drivers. For
the lane drive kept at commit eb82882 (6/12 um first stage, eight-instance drivers) the same
deck and seed give 0.25 ps at the line and 0.82 ps at lane 4 with all draws on. The same sizes
written as one instance a device give 0.45 and 1.28 ps, so about half of the gain over the
as-built 1.43 to 1.57 ps rests on reading the kit's length draw once per finger pair.

The line's resistors and the wire capacitors carry no mismatch. With the driver alone split
into eight single-finger instances, its spread at the line fell from 0.59 to 0.22 ps, the
square root of eight, which shows that the length draw sets it.

### Adding it up

| Source | s per phase | Where it comes from |
|---|---|---|
| converters | 0.8 ps | quadrature bench, ten samples |
| phase buffers | 2 to 3 ps, rough | two probed samples, below |
| lane drive as built | 1.3 to 1.5 ps | table above |
| lane drive at commit eb82882 | 0.82 ps (1.28 ps with each device one instance) | Monte Carlo deck, below |
| allowed in all | 0.8 to 0.9 ps | ten samples under 3 ps |

The converters already use the whole budget, and the lane drive can't take out what reaches
the spine. Samples 3 and 6 of the tt mismatch run at commit 48681f2 were run again with the
inner nodes written out, and the rising-edge spacing error read at each point over the last
five cycles:

| Sample | converter out (ck) | phase buffer out (ph) | far end of the lines (s4) | lane 1 | lane 4 |
|---|---|---|---|---|---|
| 6 | 2.65 ps | 4.55 ps | 8.72 ps | 6.19 ps | 6.53 ps |
| 3 | 2.49 ps | 5.96 ps | 3.87 ps | 2.38 ps | 2.70 ps |

The lines' rising edges come from the phase buffers' falling edges through the inverting
drivers, so the phase buffers' duty error adds to the line column. The lane buffer's pair
averages the two edges of a complementary pair, which is why lane 4 can be better than its
lines. Even so, the spine's input is already 4.6 to 8.7 ps off in these samples, so no
resizing of the lane drive meets 3 ps on all ten.

To close the row from the lanes, each lane (or the spine, once) would need a continuous
quadrature and duty corrector: an XOR of the I and Q pairs and the pairs' own averages,
filtered and integrated, steering a delay and a threshold in each line. To bring 6.5 ps to
under 3 ps with margin it needs a loop gain of about five, and it must settle inside the
bench's first 9 ns to keep the 0.02 ps drift row. The other way is to take the spread out where
it is made, in the converters and phase buffers (their first stages are 1.2/2 um and 2/4 um at
minimum length, one instance each). A logic-driven trim is not needed to reach that
conclusion, and none was built.

## Attempts

These were run on samples 8 and 10 only, in ngspice from the sample decks, with the upstream
stages unchanged (their draws stayed the same):

| Lane buffer | Sample 10, lane 4 | Sample 8, lane 4 | Note |
|---|---|---|---|
| as built, pair 2/4 um | 4.24 ps | 6.90 ps | |
| pair 0.8/1.6 um | 3.74 | 6.26 | duty at ss 51.0 to 51.4% |
| no pair | 1.90 | 4.79 | not run at ss |
| no pair, every length 0.2 um, widths 1.5 times | | 11.53 | duty 57 to 66%, trip points off |
| pair, every length 0.2 um | 13.98 | 20.89 | duty 60 to 67%, trip points off |

A lane buffer that interpolates instead, each middle node driven by two half-size inverters
from adjacent lines (0 and 90, 90 and 180, and so on), should halve the upstream error between
I and Q. It gave 0.27 ps at tt without mismatch but 13 ps at ss, and 6.3 and 10.5 ps at lane 4
in samples 8 and 10 (rising edges). The two inverters fight for the 69 ps between adjacent
edges, and the plateau that leaves on the middle node sits near the output stage's trip point,
so mismatch and the corner move the crossing a long way.

A lane buffer with its first stage doubled to 8/16 um (the pair then a quarter of it) and
32/44 um spine drivers for the heavier taps halved the lane buffers' share in samples 8 and 10
(lane 4 at 4.70 and 2.82 ps differential). Over all ten samples (commit bfa6abc) it gave
2.31 to 6.79 ps on the rising edges (9 samples over), 1.16 to 6.17 ps differential, and a duty
cycle of 46.23 to 50.80% (8 of 40 outside), because the nominal duty at tt fell to 48.95 to
49.04%. The skew grew to 5.49 ps at tt and 6.64 ps at ss, and the lane power to 5.58 mW. It was
taken back, since it misses the same rows with less duty margin.

The lane buffer with a holding latch (note "lanebuf: middle nodes stall at ss", not taken, three stages with
a 10/9 µm second stage and a 16/30 µm output stage) was run over the same ten samples with
`signoff sim signoff/akaquadclock.toml lanes --corner tt --samples 10 -j 2` at commit acfe14a:

| Far lane, 10 samples at tt | commit 942588d | commit acfe14a | Row |
|---|---|---|---|
| spacing error, rising edges | 2.75 to 7.06 ps, 8 over | 2.11 to 7.09 ps, 7 over | at most 3 ps |
| spacing error, differential | 2.11 to 7.22 ps | 1.75 to 8.64 ps | printed |
| duty cycle | 45.93 to 52.36%, 4 of 40 outside | 46.51 to 51.65%, 6 of 40 outside | 48 to 52% |
| lane-to-lane skew, worst phase | 4.22 to 6.36 ps | 5.00 to 9.35 ps | printed |
| power per lane | 5.37 to 5.39 mW | 7.04 to 7.06 mW | printed |

It changes little. The extra stage and the latch's fight add their own spread, the skew between
lanes grows, and the two rows stay in `signoff/pending`.

Taking the pair out helps, but the spine alone carries 3.44 ps in sample 8 and the converters
up to 2.72 ps, so the lane buffers cannot fix the row by themselves. What is left to try is fewer and longer-channel
stages from the converters on (the phase buffer and the spine driver included), resized so that
their trip points and rise-fall balance hold, or a quadrature correction in each lane. Until
then the two mismatch rows stand in `signoff/pending`.

## Attempt: faster first stage, finger pairs as instances

The budget above says where the lane drive's own spread is made: the slow middle nodes of the
lane buffer (62 ps rising, 46 ps falling at tt, 20 to 80%) and the length draw on the large
single-instance devices. The lane buffer's first stage was made wider, so the middle nodes
switch faster, and every device of more than two fingers in the drivers and lane buffers was
written as repeated two-finger (or single-finger) instances. The architecture is otherwise the
one of commit df5615b.

Writing the fingers out is not neutral at ss. Each instance gets its own drain and source
areas from the kit's formula, so the junction load and the narrow-finger behaviour change,
and the old sizes, split, read 52.16 to 53.40% at ss against 50.48 to 51.22% as one instance
each. The sizes were set again for it. Nominal runs in ngspice, ss at 125 C and tt at 27 C,
schematic lanes behind the extracted divider:

| Lane buffer (first stage, pair, output, N/P um) and drivers | tt duty | ss duty | Note |
|---|---|---|---|
| 4/8, 2/4, 16/28, drivers 24/33, one instance each (df5615b) | 49.72 to 49.86% | 50.48 to 51.22% | |
| 8/16, 2/4, 16/32, drivers 32/44 as 8 instances (commit 48681f2) | 50.49 to 50.58% | 55.81 to 56.33% | ss row missed |
| 8/16, 4/8, 16/28 | | 52.23 to 52.85% | |
| 8/16, 6/12, 16/28 | 50.00 to 50.13% | 52.05 to 53.07% | ss drift 0.030 ps, 7.4 mW |
| 4/8, 2/4, 16/28, drivers 24/33 as 8 instances | | 52.16 to 53.40% | ss drift 0.044 ps |
| 6/12, 3/6, 16/28, drivers 28/38.5 | | 51.92 to 52.60% | |
| 6/12, 3/6, 16/26, drivers 28/38.4 (commit eb82882) | 49.19 to 49.31% | 50.89 to 51.50% | kept |

A quarter-size pair leaves the ss duty where the lines put it (about 54%), and a pair larger
than half the first stage slows the middle nodes and breaks the drift row at ss, so the pair
stays at half the first stage.

Ten samples at tt (`signoff sim signoff/akaquadclock.toml lanes --corner tt --samples 10 -j 2`):

| Far lane, 10 samples at tt | df5615b | 48681f2 | eb82882 | Row |
|---|---|---|---|---|
| spacing error, rising edges | 2.75 to 7.06 ps, 8 over | 2.49 to 6.52 ps, 8 over | 2.45 to 5.17 ps, 7 over | at most 3 ps |
| spacing error, differential | 2.11 to 7.22 ps | 2.27 to 5.79 ps | 1.60 to 4.37 ps | printed |
| duty cycle | 45.93 to 52.36%, 4 of 40 outside | 48.36 to 52.18%, 3 outside | 47.38 to 51.01%, 4 outside | 48 to 52% |
| lane-to-lane skew, worst phase | 4.22 to 6.36 ps | 5.89 to 7.74 ps | 4.68 to 7.97 ps | printed |
| power per lane | 5.37 to 5.39 mW | 6.07 to 6.08 mW | 6.01 to 6.03 mW | printed |

The spread of the duty cycle fell from 1.31 to 0.84 points (sigma over the 40 values), and the
worst spacing error from 7.1 to 5.2 ps, but both rows are still missed. That is what the budget
predicts, since the converters and phase buffers alone put more than 3 ps on the spine in most
samples.

## Outcome

The lane drive of commit eb82882 was not landed. It misses both mismatch rows, as the budget
predicts, and its repeated two-finger instances (576 devices against 200) double the lanes bench's
CPU time, about 15 CPU-minutes more over the CI run's 19 lanes runs, which the 200 CPU-minute
limit cannot take. Behind the duty-looped phase buffers it also missed the duty and settling rows
at every corner (note "phasebuf: duty cycle and swing lost at ss and -40 C"). The landed lane
drive is still that of df5615b, and lanes_spacing_mismatch and lanes_duty_mismatch stay listed.
Their records are this note (the budget, four resizings of the minimum-length chain, an
interpolating buffer, and the finger-pair split) and doc/notes/lanebuf-ss-swing.md (a three-stage
buffer with a holding latch). A per-lane correction, a detector and a trim in each lane buffer set
by a calibration step of the logic, has not been built.
