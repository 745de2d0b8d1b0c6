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
