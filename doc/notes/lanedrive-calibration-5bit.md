# lanedrive: resistor-loaded comparators, full-swing detectors and 5-bit trims

## Status

Not landed. This is the fourth recorded attempt at lanes_spacing_mismatch and lanes_duty_mismatch,
and the second with a per-lane calibration (the first is note "lanedrive: trim, detector and
calibration of each lane"). The circuits and the lanes bench are on commit fc3e80f, and the
control logic with 5-bit codes on commit 9e9bb56. At tt the calibration meets the duty row over
the ten samples and brings the spacing error from 2.2 to 10.4 ps down to 1.1 to 3.6 ps. At ss
the trims stop the lane buffers altogether, and the lane power rises by half, so the product
keeps the lane drive without trims.

## What changed against the first attempt

| Part | First attempt | This attempt |
|---|---|---|
| comparator (`lanecomp`) | PMOS pair, mirror loads, 2.4 ns for 5 mV after a full swing | three NMOS pairs on resistor loads and a mirror stage, 1.0 ns for 5 mV at tt and 1.1 ns at ss, -40 C |
| detector inputs | outputs clipped at vdd less a threshold, 2.7 mV/ps of duty error | full-swing outputs, 8.6 mV/ps of duty error and 17.8 mV/ps of quadrature error |
| filters | two RC poles, the comparator's 36 fF input left out | three RC sections of 4 kOhm, the last one the comparator's input, slowest pole 0.8 ns |
| XOR and XNOR | one of each | two of each, selected by I and by Q, averaged in the filter |
| trims | 4 bits, scaled widths | 5 bits from unit devices (duty about 0.7 ps and skew about 0.4 ps a step at tt) |
| hierarchy | lanedrive with 102 ports | lanedrive holds the spine only, and each lane is a `lane` cell |
| bench | decisions from 6 ns, 3 ns apart | decisions from 9.72 ns, 3 ns apart, far lane read from 23.1 ns |

The logic was changed to match: 5-bit codes reset to 16, a five-step approximation, and a
lane_code register whose writes with bit 7 set choose the index and whose other writes set the
code (logic bench 19 cases, failures 0; routed logic slack 0.344 ns slow and 0.116 ns fast).

## Failures on the way

- A lanedrive with every trim and detector on its ports has 102 ports. ngspice then takes the
  last ports of every instance line as parameters, and the spine drivers' supply became the
  parameter `{vdd}`, so no lane had a clock. With 99 ports the same deck expanded correctly.
  Each lane is now its own cell.
- The 3-pole filter first loaded the comparator's 36 fF input through 15 kOhm. Its slowest pole
  was near 2 ns, so the decisions read the start-up transient.
- A single TG-built XOR and XNOR are off by about 55 mV against each other, because a
  transmission gate passes a change of its select later than a change of its data. Building
  each twice, once selected by I and once by Q, leaves 6.7 mV, a fixed 0.37 ps at every corner.
- Scaled-width trims (0.15 um for the step, 1.2 um for the top bit) gave a step of 1.2 ps across
  the carry at code 16, where every nominal lane sits. Unit devices with m= give 0.7 ps there.
- A 30 um PMOS left on one output stage of the pair gave 1.6 points of duty between phase 0 and
  phase 180 at code 16. It was an editing slip and is mended on fc3e80f.

## Results

`signoff sim signoff/akaquadclock.toml lanes --corner tt,ss,ff -j 8` at fc3e80f (schematic lanes
behind the extracted divider, the far lane read after calibration):

| Point | Spacing error | Duty | Swing | Lane power |
|---|---|---|---|---|
| tt, 27 C | 0.76 ps | 50.16 to 50.61% | 97.6% | 8.90 mW |
| tt, -40 C | 0.66 ps | 50.61 to 51.27% | 99.0% | 9.00 mW |
| tt, 125 C | 0.67 ps | 48.74 to 49.37% | 94.6% | 8.84 mW |
| ff, 27 C and -40 C | 0.47 ps | 50.01 to 50.40% | 99.3% | 11.35 mW |
| ff, 125 C | 1.08 ps | 48.69 to 48.97% | 98.1% | 11.51 mW |
| ss, 125 C | no clock | | 16.1% | 5.12 mW |
| ss, -40 C | 40.2 ps | 31.2 to 86.3% | 51.4% | 5.81 mW |
| tt, 10 samples | 1.06 to 3.55 ps (4 over 3 ps), untrimmed 2.18 to 10.43 ps | 49.00 to 51.78% | | |
| ff, 10 samples | 0.94 to 2.79 ps, untrimmed 1.46 to 5.86 ps | | | |

The lane drive without trims draws 5.8 mW a lane at tt. The comparators take 0.68 mW of the
increase, the filters' load on the outputs about 0.5 mW, and the rest goes into the skew
capacitors and the duty trims' sinks and followers.

## Why it fails

At ss and 125 C the lane buffer's middle nodes had no margin before (the far lane sat at 48.4%).
Each mid node now carries a 16-unit sink and a 16-unit follower that pull against each other
at code 16, and the Q pair's nodes 9.6 um of skew capacitor (the I pair a copy of it). Run at
ss and 125 C with code 16 held, the far lane gave 68 and 71% on phases 0 and 90, 8.5% on phase
180 and no edges on phase 270 with both trims, 38.6 to 45.3% with the skew capacitors alone and
42.5 to 43.3% with the duty trims alone. Trims that fight the stage they trim grow stronger
against it just where the stage is weakest.

At tt the calibration leaves 1 to 3.6 ps because the detector compares the means of the outputs,
which follow their duty, while the row reads rising edges. Phase 180 rises when phase 0 falls only
if the two output inverters of the pair are alike. In sample 4 the means of phases 0 and 180
differ by 4.4 mV (0.5 ps), while their rising edges are 1.9 ps off a half period. The rest is the
one-sided step left by the approximation (up to one step) and the 0.37 ps of the XOR pair.

## What is left

- A trim that does not fight the lane buffer: switched extra fingers in its first stage (a
  digitally set pull-up to pull-down ratio) for duty, and switched capacitors, sized against the
  ss and 125 C corner, for skew. The first stage likely needs to be stronger as well.
- A detector of rising edges alone, such as a set-reset latch set by one phase's rising edge and
  reset by the next, compared against its complement, so that the output inverters' mismatch is
  measured as the row measures it.
- Comparators that are switched off once the calibration is done.
