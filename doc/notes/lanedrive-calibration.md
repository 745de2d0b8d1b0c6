# lanedrive: trim, detector and calibration of each lane

## Status

Not landed. A second calibration, with faster comparators, full-swing detectors and 5-bit trims,
is recorded in note "lanedrive: resistor-loaded comparators, full-swing detectors and 5-bit trims".

The trims, detectors and bench of this note are on commit 8292f40, and the control logic's side
(a successive approximation of all twelve codes after lock, registers at 0xe and 0xf, a
1024-cycle ready timeout into cal_fail, three logic-bench cases and the routed logic's figures)
is on commit 851e6fb. The product keeps the lane drive of commit 96e811b without trims, because
the comparators below are too slow for the bench's steps and the calibration missed the mismatch
rows. The logic is held back with it, since without detectors its default run would end in
cal_fail at every lock. This is the third recorded attempt at lanes_spacing_mismatch and
lanes_duty_mismatch, after the resized lane drives of note "lanedrive: quadrature and duty over
mismatch", and the first that changes the architecture.

The logic side, run on its own commit (`signoff sim signoff/akaquadclock.toml logic` and `flow`,
RTL), gave failures 0 over 19 cases, reset_unknowns 0, and a routed logic of 2725 cells with
slack 0.323 ns (slow) and 0.100 ns (fast), against 2092 cells without it.

## Design

Each lane now carries three 4-bit trims and a detector, and the logic steps the trims with a
successive approximation. The trims sit on the lane buffers' middle nodes, where the
cross-coupled pair spreads a change over both outputs of a pair, and the detector reads the
lane's four outputs at the samplers, so it sees every error made upstream and in the lane.

| Trim | Where | Action of a higher code | Step at tt (reduced deck) |
|---|---|---|---|
| duty_i, duty_q | `lanebuf`: a sink on midp and a follower lifting midn, each bit switched by its code bit | raises the duty of phase 0 (or 90) and lowers that of 180 (or 270) | about 0.9 ps of the 0-to-180 interval before the last resizing, 0.7 times that since |
| skew | `laneskew` on the Q pair's middle nodes: PMOS loads whose source and drain are the code bit | delays the Q pair | about 1.4 ps before the last resizing, 0.7 times that since |

The I pair carries a fixed copy of the skew trim at code 8 (`xki`, `xko`), and a fixed sink and
follower hold the duty trim's code 8 at the untrimmed duty, so the reset code leaves the lane
as it was. Each code is offset binary, 8 at reset.

| Detector output | Compares | 1 means |
|---|---|---|
| duty_i (duty_q) | means of the clipped 0 and 180 (90 and 270) outputs | phase 0 (90) is high for more than half the period, lower the code |
| skew | means of XOR(I, Q) and XNOR(I, Q) | Q is late, lower the code |
| ready | both means of the I pair away from the rails | the lane has a clock |

The comparators (`lanecomp`) are a PMOS pair on a resistor tail with an NMOS mirror, followed by
a second stage that mirrors both middle nodes, so it needs no reference and balances where the
first stage does. Their inputs sit near 0.37 V because each output is clipped by an NMOS with
its gate at vdd, and a PMOS pair still works there at ss and -40 C.

The lanes bench runs the calibration inside its one transient: ngspice stops at 6 ns, reads every
detector, steps all twelve codes of each lane with `alter`, and resumes, four times 3 ns apart.
The post script prints the far lane before the first step (`spacing_error_ps_untrimmed`,
`duty_pct_untrimmed`), the codes, and the usual figures after the last step, which the rows read.

## Detector: what failed on the way

Read in the reduced deck of note "lanedrive: centred for a 50% input" at tt, with the codes held:

| Skew detector | XOR less XNOR, Q 0.4 ps early | Result |
|---|---|---|
| NMOS pass gates, both nodes selected by I | -110 mV | a 10 ps offset, not taken |
| transmission gates, both selected by I | -270 mV, XOR high for 38% | a gate passes its data late when it switches, so the node whose high time starts at the I edge loses it |
| XOR selected by I, XNOR selected by Q | -7.6 mV, 21 mV/ps, zero at -0.01 ps | kept |

Selecting the two nodes by different phases makes both lose the same time. It also loads every
output of the lane alike, which took the untrimmed spacing at code 8 from 1.9 to 0.4 ps.

The first comparator (5T stage into an inverter) did not turn over at all in 4 ns for 20 mV after
a full swing the other way. A 5T stage with 2 um long mirror into a matched common-source stage
was as slow. The kept comparator turns over in this time after being driven 50 mV the other way
(small deck of one comparator, inputs at 0.37 V):

| Input | tt, 27 C | ss, -40 C |
|---|---|---|
| 20 mV | 1.2 ns | 1.5 ns |
| 10 mV | 1.7 ns | 2.1 ns |
| 5 mV | 2.4 ns | 3.0 ns |
| 2 mV | 3.6 ns | over 4 ns |

With 2 ns between steps the reduced deck ran the calibration to codes 3 and 1 at ss and 125 C
and 3/7 at tt, because the comparators were still on the previous decision. With 3 ns it gave
codes 7, 7, 1 at tt and the spacing error fell from 3.28 to 0.82 ps (I lines at 49.3%, Q lines
2 ps late). The bench therefore takes 3 ns a step. The logic waits whole controller cycles of
about 9 ns, so the product is not limited by this.

## Results

### Committed bench, stand-in phase buffers

`signoff sim signoff/akaquadclock.toml lanes --corner tt,ss,ff --samples 10 -j 2` on the lane
drive of this note's commit, with the duty-looped phase buffer of commit 3f213f0 in the working
tree (schematic lanes behind the extracted divider). The ss and ff sample runs were stopped.

| Point | Untrimmed spacing | Spacing | Duty after | Drift | Codes I, Q, skew |
|---|---|---|---|---|---|
| tt, -40 C | 11.43 ps | 3.16 ps | 49.54 to 51.95% | 0.056 ps | 12, 12, 8 |
| tt, 125 C | 18.25 ps | 2.56 ps | 49.07 to 50.94% | 0.058 ps | 12, 12, 8 |
| ss, -40 C | no clock at 6 ns | 20.82 ps | 50.50 to 55.95% | 31.2 ps | 14, 14, 15 |
| ss, 125 C | no clock at 6 ns | 15.90 ps | 44.05 to 55.45% | 3.97 ps | 12, 12, 15 |
| ff, -40 C | 4.51 ps | 1.98 ps | 49.46 to 51.03% | 0.015 ps | 12, 12, 8 |
| ff, 125 C | 5.62 ps | 1.57 ps | 49.12 to 50.24% | 0.016 ps | 12, 12, 8 |
| tt, 10 samples | 5.08 to 25.50 ps | 1.59 to 8.31 ps | 48.42 to 52.97% | 0.012 to 0.125 ps | |

These say more about the stand-in than about the lanes. At 6 ns its duty loops are far from
settled (45 to 55% at tt, no clock at ss), so the calibration trims a transient that is gone by
the time the rows are read. The rows are not met.

### Calibration moved 20 ns later, behind settled phase buffers

The same decks, run in ngspice with the first step at 26 ns and every window 20 ns later, where
the stand-in has settled (note "lanedrive: centred for a 50% input"):

| Run | Untrimmed spacing | Spacing | Duty after | Drift | Codes I, Q, skew | Power a lane |
|---|---|---|---|---|---|---|
| tt, 27 C | 0.74 ps | 1.21 ps | 50.08 to 50.75% | 0.0037 ps | 7, 7, 8 | 7.74 mW |
| ss, 125 C | 0.85 ps | 1.05 ps | 49.39 to 49.74% | 0.516 ps | 8, 8, 12 | 5.94 mW |
| ss, -40 C | 2.67 ps | 3.69 ps | 51.06 to 53.22% | 0.189 ps | 7, 7, 8 | 6.21 mW |
| tt, sample 1 | 5.48 ps | 1.53 ps | 50.47 to 51.15% | 0.0008 ps | 12, 7, 14 | 7.86 mW |
| tt, sample 2 | 4.88 ps | 2.42 ps | 49.43 to 51.00% | 0.0013 ps | 3, 3, 3 | 7.62 mW |
| tt, sample 3 | 3.07 ps | 3.68 ps | 49.22 to 50.77% | 0.0025 ps | 12, 12, 3 | 7.95 mW |
| tt, sample 4 | 3.79 ps | 5.13 ps | 50.03 to 51.22% | 0.0019 ps | 7, 3, 3 | 7.81 mW |
| tt, sample 5 | 6.42 ps | 2.20 ps | 49.69 to 50.74% | 0.0022 ps | 15, 7, 15 | 7.95 mW |
| tt, sample 6 | 8.59 ps | 2.57 ps | 49.95 to 50.91% | 0.0005 ps | 12, 1, 15 | 7.82 mW |
| tt, sample 7 | 3.18 ps | 2.54 ps | 49.67 to 50.72% | 0.0004 ps | 7, 12, 1 | 7.81 mW |
| tt, sample 8 | 2.43 ps | 0.62 ps | 49.54 to 51.57% | 0.0010 ps | 3, 12, 8 | 7.78 mW |
| tt, sample 9 | 3.31 ps | 1.38 ps | 49.54 to 50.32% | 0.0012 ps | 12, 7, 12 | 7.84 mW |
| tt, sample 10 | 2.56 ps | 2.59 ps | 49.65 to 50.90% | 0.0019 ps | 3, 7, 8 | 7.87 mW |

Over the ten samples the calibration takes the worst spacing error from 8.59 to 5.13 ps and the
duty from 48.65 to 52.46% to 49.22 to 51.57%, so the duty row would hold and the spacing row
would not: three samples are over 3 ps, and in samples 3, 4 and 10 the error grew. The codes
show why. Most end on 3, 7, 12 or 15 (0011, 0111, 1100, 1111), the pattern of a comparator that
still gives the previous decision: after a large first step the later inputs are small, and 3 ns
is not enough for the comparator to turn over from them. At ss and -40 C the stand-in was still
moving at 26 ns (drift 0.19 ps), and the common duty of both pairs sits at 51 to 53%, which the
trims cannot move. The ss, -40 C point with bcs passives was not run with the calibration.

## CPU time and power

The detector and trims add 81 transistors, 17 resistors and 14 capacitors a lane. To pay for
them the bench takes its time steps at a hundredth of the period instead of a two hundredth,
which moved the far lane's figures by at most 0.003 ps in spacing, 0.0007 ps in drift and 0.006
points in duty on the deck of commit 5c33e09 at tt, for 27 instead of 44 CPU seconds. The
feedback divider, which only loads the phase buffers' taps in this bench, is a 10 fF capacitor
on each tap. One tt run at 15.1 ns took 64 s on this machine under load, against 44 to 56 s for
the bench before. The 3 ns steps take the run to 18.1 ns, about 1.7 times the old bench's CPU,
over the 1.5 times aimed for.

The lane power at tt rose from 5.93 to 7.6 to 8.1 mW (far lane, codes as calibrated): about
0.3 mW in the duty trims' sinks and followers, 0.6 mW in switching the skew loads, and the rest
in the comparators and in the detector's load on the outputs.

## What is left

- The comparators need to turn over within about 1.5 ns for two duty steps, from a full swing,
  for the bench to stay near 1.5 times its old CPU time. A latch clocked by the lane's own clock,
  with its decision held by an RC and an inverter, would do it without a strobe from the logic.
- The successive approximation ends on the last code below the target, so it leaves up to one
  step, not half a step. The detector thresholds could sit half a step above the target.
- The duty trims move only the difference between the two outputs of a pair. The common duty
  of a pair (both outputs short of 50%) stays as designed, 47.8 to 50.5% over the nine points at
  code 8 with the detector's load, before the output PMOS went from 29 to 30 µm.
- The calibration can only be judged behind a phase buffer that settles before 6 ns, or with
  the first step moved to where it has settled.
- `ready` was seen high at every point with a clock. It was not run with a stopped clock.
