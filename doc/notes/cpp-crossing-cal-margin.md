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

## Where the margin goes

The pfdcp bench at ff_hot_low on commit a299937 (`signoff sim crossings/akaquadclock.toml pfdcp
--corner ff_hot_low --samples 0 -j 1 --out /work/runs/cross/pfdcp_ffhl_base`, schematic with the
extracted divider) prints cal_margin_v = -7.05 mV, with vtune_p at rest at 0.5695 V and 1360 Ohm
of DC resistance. Both sides are short.

| Side | Edge of the 2% range | Set by | Swing | Margin |
|---|---|---|---|---|
| up | 0.747 V | code 31 | 0.180 V | -1.8 mV |
| down | 0.400 V | code 31 | 0.177 V | -7.0 mV |

At code 31 and rest the up switch (`xcalupsw`, 15/0.13 um) drops 69 mV, so the up stack runs out
of Vds early. On the down side the cascode bias `vcasn` is 0.976 V, because the 1/2 um diode runs
at a large overdrive and its Vgs rises with temperature. The down stack sits at 0.540 V, only
29 mV under vtune_p, so the cascode is in triode at rest and the stack's own output conductance
uses up the 2% as vtune_p falls. At ss_cold the same diode gives 0.792 V and the stack sits at
0.268 V, which is where the down side is tight at code 0.

## Attempts

Each attempt ran the bench's own calibration deck (`pfdcp_cal.sp` of the run above, codes 0, 19
and 31 in both directions) with the changed cpp, and took the ranges and margins with the bench's
awk. For the other corners the deck's corner header was swapped, vtune_p at rest was taken as
vdd/2 and the DC resistance from the bench's figures (1483, 1657 and 1328 Ohm at tt, ss and ff).
With the unchanged pump this scratch form gives -6.7 mV at ff_hot_low against the bench's
-7.05 mV, and 84.9, 78.7 and 142.9 mV at tt, ss and ff against the README's 85, 79 and 143 mV. The table gives the lesser margin.

| Change | ff_hot_low | ss_cold | tt | ss | ff |
|---|---|---|---|---|---|
| none | -6.7 mV | 61.7 mV | 84.9 mV | 78.7 mV | 142.9 mV |
| 1. up switch 30 um (45 um) | -7.6 mV (-8.0 mV), up side 11.0 (14.9) mV | | | | |
| 2. up switch 30 um, cascode bias diode 2/2 um | 11.0 mV | -64.5 mV | -33.5 mV | 45.7 mV | -50.9 mV |
| 2. same with the diode 1.5/2 um | 5.8 mV | -33.4 mV | 64.1 mV | 97.5 mV | 28.9 mV |
| 2. same with the diode 1.25/2 um | -1.8 mV | -5.0 mV | 94.6 mV | 94.9 mV | 117.2 mV |
| 3. up switch 30 um, cascode 40 um (160 um) | -3.7 (-10.3) mV | 5.6 (141.2) mV | 94.6 (93.3) mV | 87.9 (68.0) mV | 136.8 (147.6) mV |
| 3. up switch 30 um, no cascode (gate to vdd) | -25.7 mV | 50.2 mV | -11.1 mV | 13.6 mV | 5.6 mV |
| 3. up switch 30 um, diode 1.1/2 um, cascode 60 um | -3.6 mV | 7.4 mV | 94.6 mV | 89.1 mV | 146.8 mV |
| 3. up switch 30 um, diode 1.2/2 um, cascode 60 um | -1.2 mV | -11.7 mV | 94.6 mV | 95.1 mV | 95.0 mV |

The wider up switch is enough for the up side at every corner. The down side is not. One diode
cannot give a cascode bias that is low enough at ff and 125 C and still high enough at ss and
-40 C, because its Vgs rises with temperature while the stack's need for Vds falls at cold. A
wider cascode only moves it further into triode at ff_hot_low, and without the cascode the stack's
output conductance is worse than with it in triode. The best pump that keeps every other corner
at or above zero is the last but one row, -3.6 mV at ff_hot_low with 7.4 mV left at ss_cold, and
it was not put into circuits/cpp.sp.

## Status

Open after three attempts. The down side needs a cascode bias that tracks the stack, for example
a replica of the stack and the cascode on the Ip/60 branch, or less calibration current into the
filter at the top codes (a smaller calibration fraction with the target register scaled to match).
