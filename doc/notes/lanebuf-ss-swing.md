# lanebuf: middle nodes stall at ss

## What was seen

Commit a299937 widened the second-stage PMOS of the converter from 4 to 5 µm to centre its duty at
ss and -40 C. After it, `signoff sim signoff/akaquadclock.toml lanes --corner ss --samples 0 -j 1`
at commit e999d4f printed a far-lane duty cycle of 35.6 to 37.0%, a spacing drift of 0.103 ps and a
lane power of 2.89 mW, so lanes_duty and lanes_settling were missed. With the 4 µm converter the
same bench gave 50.48 to 51.22%. At tt and ff the rows still held at e999d4f (duty 48.65 to 48.81%
and 49.02 to 49.10%, same command with `--corner tt` and `--corner ff`).

The ss deck that signoff wrote was run again in ngspice with the inner nodes written out
(schematic lanes behind the extracted divider, read over the last 2.5 ns):

| Node at ss | 4 µm converter | 5 µm converter |
|---|---|---|
| converter output ck0, duty | not recorded | 51.3% |
| phase buffer output ph0, duty | 43.8% | 60.4% |
| far end of the spine s4_0, duty | 54.2% | 35.1% |
| lane 4 middle node midp, swing | 0.08 to 0.98 V | 0.36 to 1.15 V |
| lane 4 output l4_0, swing | 0.01 to 1.15 V | -0.03 to 0.40 V |

## Cause

The duty that reaches the lanes wanders at ss. Inside the phase buffer every stage loses some high
time on its slow rising edge, and its inner nodes n1 and n3 peak at only 1.03 and 0.99 V, so the
51.3% from the converter leaves the buffer at 60.4%. The spine driver inverts it and loses another
4 points, so the lines leave the driver at 35.5% and reach the far lane at 35.1%.

Two complementary lines at 35% are both low for 30% of the period. In that gap both 8 µm PMOS of
the old first stage pull both middle nodes up, and the 2 µm NMOS of the cross-coupled pair cannot
hold the low one, so both middle nodes end up near mid-rail and the output stage never switches.
With the 4 µm converter the lines sat at 54% and there was no such gap. The old buffer swung fully
only for lines above roughly 45% at ss and held the duty row only near 54% (see the table under
Margin).

## A lane buffer with a holding latch, not taken

The buffer below met the rows at tt, ss and ff (figures at commit acfe14a on a side branch), but
it draws 7.04 mW a lane at tt against 5.38 mW and corrects the duty only for lines of about 33 to
38% at ss. The converter went back to 4 µm instead (note "cml2cmos: small output swing and short
duty cycle at ss and -40 C"), which returns the lines to about 54% at ss, where the present
lane buffer holds the rows. The lane buffer in `circuits/lanebuf.sp` is the one of commit
e999d4f.

That lane buffer had three stages: a first stage of 8/3 µm (NMOS/PMOS),
a latch of 4/6 µm between the middle nodes, a second stage of 10/9 µm and the 16/30 µm output
stage. The latch NMOS is stronger than the first-stage PMOS, so a low middle node stays low while
both lines are low. Each middle node then falls on the rising edge of its own line and rises when
the opposite line rises, and the lines' duty drops out.

The rising edge of a middle node waits for the latch to flip, so the middle nodes sit at about 37%
at ss and 40% at tt. The second stage has a low trip point and the output stage a high one, which
brings the outputs back to 49 to 50%. The extra stage keeps the 46 µm output stage off the latch.
With three inversions, outp is driven from inn, so `circuits/lanedrive.sp` is unchanged. Each tap
now loads its line with 11 µm of gate against 12 µm before.

Results of `signoff sim signoff/akaquadclock.toml lanes --corner C --samples 0 -j 1` at commit
acfe14a (schematic lanes behind the extracted divider):

| Far lane | tt | ss | ff | ss before (e999d4f) | Row |
|---|---|---|---|---|---|
| spacing error, rising edges (ps) | 0.402 | 1.316 | 0.269 | 0.283 | at most 3 |
| spacing error, differential (ps) | 0.431 | 1.808 | 0.300 | 2.048 | printed |
| duty cycle over the four phases (%) | 49.03 to 49.36 | 48.73 to 50.34 | 49.29 to 49.52 | 35.60 to 36.96 | 48 to 52 |
| spacing drift (ps) | 0.0035 | 0.0086 | 0.0008 | 0.103 | at most 0.02 |
| lane-to-lane skew (ps) | 3.63 | 4.71 | 2.72 | 4.13 | printed |
| power per lane (mW) | 7.04 | 6.18 | 7.67 | 2.89 | printed |

The ss deck of the same commit, run again in ngspice with lane 4's inner nodes written out, gives
these swings and 20 to 80% rising edges over the last 1.4 ns (the quarter period is 68 ps):

| Node at ss, lane 4 | Swing | Rising edge | Duty |
|---|---|---|---|
| line s4_0 | 0.00 to 1.05 V | 49 ps | 36.4% |
| middle node ma | 0.06 to 1.05 V | 52 ps | 38.0% |
| second stage ba | 0.05 to 1.08 V | 66 ps | 55.9% |
| output l4_0 | -0.04 to 1.16 V | 37 ps | 48.3% |

Every node now swings fully, but the second stage's rising edge is nearly a quarter period long.
Its weak PMOS is what trims the duty. A second stage of 13/12 or 14/12.6 µm at about the same ratio
brought that edge to 48 to 50 ps in the reduced deck, but the middle nodes then slowed to 58 to
65 ps and the duty fell by 4 to 5 points at every corner, so it would need the output stage trimmed
again and another 0.4 mW. It was not taken.

The power per lane at tt rose from 5.40 to 7.04 mW, above the 5 mW aimed for, with the added stage
and the larger first stage. Smaller versions (first stage 6/2 or 7/2.5 µm, latch 3/4.5 or
3.5/5 µm, output 12/24 to 14/28 µm) saved 0.6 to 1.1 mW in the reduced deck below but fell to 37 to
45% at ss, so they were not taken.

## Margin

A reduced deck drives the whole lane drive schematic (drivers, spine, 16 lane buffers and
samplers) from ideal pulses with 60 ps edges in place of the four phase buffer outputs, and reads
the last five periods of a 6 ns run. Its input duty sets the lines' duty. The deck is generated in
the run folder and is not committed, so its figures are for comparison only.

| Lines at the far lane | Buffer | Supply | Far-lane duty |
|---|---|---|---|
| 34.7%, ss | old | 1.14 V | stalls, outputs peak at 0.48 V |
| 45.5%, ss | old | 1.14 V | 43.4% |
| 56.3%, ss | old | 1.14 V | 52.5% |
| 45.1%, ss | old | 1.10 V | 39.7%, outputs peak at 0.92 V |
| 47.2%, tt | old | 1.20 V | 48.4% |
| 31.2%, ss | new | 1.14 V | 53.7 to 54.4% |
| 33.6%, ss | new | 1.14 V | 50.6% |
| 35.9%, ss | new | 1.14 V | 49.0% |
| 41.5%, ss | new | 1.14 V | 47.3% |
| 46.9%, ss | new | 1.14 V | 46.2% |
| 33.1%, ss | new | 1.10 V | 45.8 to 59.5%, the phases disagree |
| 35.4%, ss | new | 1.10 V | 49.0% |
| 46.6%, ss | new | 1.10 V | 43.5% |
| 57.3%, ss | new | 1.10 V | 31.1%, outputs peak at 0.86 V |
| 47.9%, tt | new | 1.20 V | 49.3% |
| 48.8%, ff | new | 1.26 V | 49.5% |

The full ss deck of commit acfe14a was also run directly in ngspice with these changes:

| Change to the ss deck | Lines | Far-lane duty | Swing |
|---|---|---|---|
| none | 35.1% | 48.73 to 50.34% | full |
| lane supplies at 1.10 V, the rest at 1.14 V | 37.2% | 46.99 to 48.68% | outputs -0.04 to 1.10 V, middle nodes 0.04 to 1.00 V |
| whole deck at 1.10 V | flat | none | the phase buffer outputs stay between 1.05 and 1.14 V, so nothing reaches the lanes |
| 4 µm converter | 55.4% | 42.86 to 43.68% | outputs -0.04 to 1.12 V, middle nodes -0.03 to 1.00 V |
| 4 µm converter, whole deck at 1.10 V | 69% | none | phase buffer output 34% with a 0.96 V peak, lane outputs stay low |

So the new buffer swings fully at ss for lines of about 31 to 55% at 1.14 V and holds the duty row
from about 33 to 38%, which covers the 35% that the present converter and phase buffer deliver.
The margin on the low side is small, since with lines at 33% and 1.10 V the phases already
disagree.
Above 47% there is no gap for the latch to hold in, and it follows the lines' duty again. The
wander itself comes from the phase buffer at ss, which moves the duty by 9 points for a 3 point
move of the converter, and that is where it should be taken out.

## Corner crossings

`signoff sim crossings/akaquadclock.toml lanes --corner X --samples 0 -j 1` at commit acfe14a:

| Crossing | Spacing (ps) | Duty (%) | Drift (ps) | Power (mW) | Rows |
|---|---|---|---|---|---|
| ss_cold | 5.46 | 75.31 to 91.63 | 0.217 | 1.03 | all three missed |
| ff_hot_low | 0.421 | 49.23 to 49.53 | 0.0025 | 6.33 | met |
| ss_passive_bcs | 1.905 | 47.76 to 49.59 | 0.0001 | 5.82 | lanes_duty missed, two phases under 48% |
| ff_passive_wcs | 0.290 | 49.36 to 49.63 | 0.00001 | 8.10 | met |

At ss_cold the old buffer fails as well. Its deck, run in ngspice with the old lanebuf put back,
gives a far-lane period of 131.5 ps, duty of 73.9 to 84.7% and spacing of 39.4 ps. The new buffer
there reads 271.7 ps with no differential crossings in the window, so the lanes at ss_cold were not
working before this change either. With the converter back at 4 um and the lane buffer of commit
e999d4f, which is the present design, the same command gives a duty cycle of 23.1 to 25.6%, a
spacing error of 4.33 ps and a drift of 2.21 ps at ss_cold, so the case stays open. The cause upstream was not looked into. At ss_passive_bcs two
phases fall up to 0.24% under the row. The lines were not probed there.

## Attempts

All of these ran in the reduced deck at ss with lines of about 47% and 36%, and at tt.

| Lane buffer | Result |
|---|---|
| latch with no first-stage PMOS, two stages | middle nodes never rise, the 4 µm latch PMOS cannot lift the output stage's gates |
| first-stage NMOS in series with one gated by the line 90 degrees earlier | the latch never flips, because both lines are high together for only the duty minus a quarter period (27 ps with lines at 35%) |
| three stages, first stage 4/4 µm, latch 3/4 µm | 39.1% and 45.6% at ss, the latch still gives way |
| holding latch, two stages into 16/20 to 16/28 µm | middle nodes peak at 0.6 to 0.95 V, outputs stuck |
| holding latch, three stages with a 6/3 or 8/2 µm second stage | outputs stuck high at ss |
| second stage 10/8 µm, output 16/32 µm | 51.1 and 54.7% at ss, 52.5% at tt |
| second stage 10/9 µm, output 16/30 µm | 46.2 and 49.0% at ss, 49.3% at tt (kept) |
| latch NMOS 5 µm | 39.6 to 46.9% at ss, stalls or disagrees between phases with lines at 31% |
| spine driver PMOS 26 or 22 µm | lines at 29 to 33% at ss, where the latch stalls |

## ss at -40 C

At commit eb82882 no lane gets a clock at ss and -40 C, as before. `signoff sim
signoff/akaquadclock.toml lanes --corner ss --samples 0 -j 2` leaves every lane output between
1.138 and 1.144 V there. The deck of that run, run again in ngspice with the inner nodes
written out (schematic lanes behind the extracted divider, last 1.4 ns):

| Node at ss, -40 C | Swing | Time above vdd/2 |
|---|---|---|
| converter output ck0 to ck270 | 0.02 to 1.09 V | 45.0 to 47.2% |
| phase buffer output ph0 to ph270 | -0.05 to 0.73 to 0.80 V | 17.7 to 21.6% |
| spine driver output d0 | 0.97 to 1.20 V | 100% |
| far end of the lines | 0.98 to 1.20 V | 100% |
| lane 4 middle nodes | 0.08 to 0.14 V | 0% |
| lane 4 outputs | 1.138 to 1.144 V | 100% |

The phase buffers' outputs are above vdd/2 for only about 55 ps a period and never reach 0.8 V,
so the driver's NMOS gets little overdrive for a short time and its 160 fF line never falls.
A static inverter can't restore this. The driver would need a trip point that follows the
input's mean, such as an AC-coupled self-biased first stage like the converter's, and even then
the lines would carry the phase buffers' duty error. That was not built. Note that the post
script reads the 6 mV ripple left on the lane outputs as a duty cycle of 20 to 23% and a spacing
error of 6.1 ps here, where no clock reaches the lane.
