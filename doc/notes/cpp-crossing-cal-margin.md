# cpp: calibration margin at ff, 125 C and 1.14 V

## What was seen

The pfdcp testbench at ff, 1.14 V and 125 C (res and cap bcs, fref 220 MHz) gave
cal_margin_v = -7.0 mV, so the project's cal_margin row is missed there (schematic,
`make crossings`). The calibration currents stay within 2% only from 0.40 to 0.75 V of vtune_p,
and at the top code the calibration mode moves vtune_p by 0.18 V. At ss and -40 C the range is
0.41 to 0.87 V with a swing of 0.11 V, and the margin is 64 mV.

## Cause

At fast and hot transistors the bias gives 80.9 uA instead of 49.8 uA, so the top code gives a
larger current into Rp, and the low supply of 1.14 V takes the top of the range down to 0.75 V.
Both the swing and the range move against the margin at this crossing.

## Status

Open, for the pumps' owner. The cpp circuit is not changed here.
