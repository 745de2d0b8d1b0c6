# cpp: calibration current beyond the pump's linear range

## What was seen

The first calibration mode forced Ip/8 into Rp, which moves vtune_p by about 0.5 V at the top
code. A DC sweep of those sources at tt (vtune_p held, 0.2 to 1.0 V) kept the UP and DN currents
within 2% of their value at 0.6 V only from 0.46 to 0.74 V at code 31. The DN source lost 5% by
0.4 V at code 19 and 8% at code 0, and UP and DN differed by 8% at 0.6 V. The count difference
of the calibration would then be compressed, and ip_code set too high.

## Cause

Each calibration source was a single 0.5 um device copying the reference diodes g5 and g6. The
DN device sees a smaller Vds than its diode once vtune_p falls below about 0.5 V, and DIBL makes
its current follow the output. Scaling the fraction down does not help by itself, because the
current density, and so the relative slope, stays the same.

## Fix

The calibration current is now Ip/24. Each source is a stack of six unit-length devices at the
gate of the reference (15 fingers of 5 um on the UP side, 5 on the DN side), which copies the
reference at a sixth of a finger per finger and has a much higher output resistance. The DN
switch is driven to vcasn instead of vdd, so it works as a cascode on its stack. vcasn comes from
a 1/2 um diode fed with Ip/60, so it rises with the code as the stack needs.

A scratch sweep at tt, with the same circuit as committed, gave the following deviation of the
current from its value at 0.6 V.

| Code | UP at 0.8 V | UP at 0.9 V | DN at 0.4 V | DN at 0.3 V |
|---|---|---|---|---|
| 0 | -0.5% | -0.9% | -0.5% | -0.9% |
| 19 | -0.7% | -1.5% | -0.3% | -1.0% |
| 31 | -1.0% | -3.9% | -0.9% | -2.6% |

The pfdcp bench sweeps the mode at every corner and prints the range, the swing at the top code,
the margin between them and the fraction at the preset code.

## Still open

The stacks copy the reference at a ratio that depends on the inversion level, so the fraction is
not exactly constant over the code range (about 1/26.5 at code 0 and 1/23.6 at code 31 for UP at
tt). The calibration trims against a target computed for one fraction, so this spread adds to
the error of the trimmed product.

The stacks have since moved to gates of their own, from diode stacks of the same devices at a
lower density, with eight levels on the up side and fourteen on the down side
(`cpp-crossing-cal-margin.md`, `cpp-code-compression.md`). The fraction at code 19 at tt stays at
0.0400.
