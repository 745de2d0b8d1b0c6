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
uses up the 2% as vtune_p falls. At ss_cold the same diode gives 0.792 V at code 31 and the stack
sits at 0.268 V. There the down side is tightest at code 0, whose 2% range starts at 0.407 V.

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

## Fix

A fourth attempt replaced the cascode bias diode by a diode-connected stack of eleven of the down
stack's unit devices (5/0.5 um each) on the same Ip/60 branch, which runs at nearly four times
the down stack's current density. Its Vgs then follows the stack's own overdrive with code,
process and temperature, where the long 1/2 um diode followed its own large overdrive. Together
with the 30 um up switch of the first attempt this holds both sides at every corner in the scratch
form. Nine, ten, eleven, twelve and fifteen devices gave 19.4, 14.5, 9.5, 5.4 and -3.0 mV on the
down side at ff_hot_low and 11.6, 33.2, 57.9, 85.7 and 181.9 mV at ss_cold, so eleven sits where
the two crossings are about equally far from their limits. The up side is 10.7 mV at ff_hot_low.

The pfdcp bench with the new stacks (schematic, extracted divider, on top of commit 910c727):

| Corner | Command | cal_margin_v | Range | Swing | Spur | Static phase |
|---|---|---|---|---|---|---|
| ff_hot_low | `signoff sim crossings/akaquadclock.toml pfdcp --corner ff_hot_low --samples 0 -j 1` | 9.3 mV (-7.05) | 0.385 to 0.760 V | 0.180 V | -57.3 dBc | 5.7 ps |
| tt | `signoff sim signoff/akaquadclock.toml pfdcp --corner tt --samples 0 -j 1` | 94.7 mV (85.0) | 0.289 to 0.869 V | 0.174 V | -60.4 dBc | 7.1 ps |
| ss | same with `--corner ss` | 97.5 mV (79) | 0.327 to 0.807 V | 0.139 V | -56.9 dBc | 0.1 ps |
| ff | same with `--corner ff` | 147.7 mV (143) | 0.296 to 0.944 V | 0.166 V | -61.9 dBc | 1.0 ps |
| ss_cold | `sh crossings/case.sh pfdcp ss_cold` | 60.5 mV | 0.412 to 0.855 V | 0.106 V | -57.4 dBc | 4.7 ps |
| ss_passive_bcs | same with `ss_passive_bcs` | 113.6 mV | 0.331 to 0.802 V | 0.119 V | -55.1 dBc | 6.1 ps |
| ff_passive_wcs | same with `ff_passive_wcs` | 140.4 mV | 0.332 to 0.962 V | 0.162 V | -60.1 dBc | 3.8 ps |

The figures in parentheses are those before the change, at ff_hot_low from the run at the top of
this note, at tt from the same bench on the unchanged pump (`--out /work/runs/cross/pfdcp_tt_base`)
and at ss and ff from the README's CI run. At tt the unchanged pump gives the same spur and static
phase (-60.39 dBc, 7.08 ps). The lock-window flag is 0 in lock and 1 at
400 ps at every corner. The pump's normal currents, its mismatch and compliance do not move (at
ff_hot_low mismatch_p_pct 1.147 against 1.141, comply_up_pct 85.04 against 85.04). The down
calibration current at code 19 falls by about 1% because its stack now runs at less Vds, so the
calibration fraction at tt goes from 0.0399 to 0.0396 of Ip (cal_fraction of the bench).

The model bench reads the same pump, so its calibration tables move with the calibration
fraction. Run on commit d0d5cfd (`signoff sim signoff/akaquadclock.toml model --corner C
--samples 0 -j 1 --out /work/runs/cross/model_C_rep`, model on the schematic tables) it gives the
following, with the README's CI figures in parentheses. The jitter rows are printed at ss only.

| Corner | ip_code, trimmed product | bandwidth_low | bandwidth_high | peaking | lock_time | jitter |
|---|---|---|---|---|---|---|
| tt | 18, 99.8% (18, 99.2%) | 4.48 (4.48) MHz | 4.89 (4.86) MHz | 0.63 (0.63) dB | 7.07 (7.02) us | |
| ss | 16, 105.9% (16, 105.7%) | 5.21 (5.22) MHz | 5.48 (5.50) MHz | 0.51 (0.51) dB | 6.99 (6.92) us | 0.77 (0.77) ps |
| ff | 20, 106.9% (20, 107.3%) | 4.46 (4.44) MHz | 5.19 (5.20) MHz | 0.78 (0.78) dB | 7.15 (7.10) us | |

The loop bench was not run again.

## ff, 125 C and 1.26 V

At the crossing with the highest current (ff_hot_high, res and cap bcs, fref 230 MHz) the pump of
commit d0d5cfd misses the row on both sides (schematic, extracted divider,
`signoff sim crossings/akaquadclock.toml pfdcp --corner ff_hot_high --samples 0 -j 1` on commit
f50b1ca, 227 CPU seconds).

| Side | Edge of the 2% range | Swing | Margin |
|---|---|---|---|
| up | 0.842 V | 0.228 V | -15.8 mV |
| down | 0.427 V | 0.224 V | -21.2 mV |

vtune_p rests at 0.630 V with 1360 Ohm of DC resistance, and Ip at code 19 is 2.43 mA against
1.49 mA at tt. The higher supply widens the range against ff_hot_low (0.385 to 0.760 V), but the
calibration current grows with the bias, so the swing at the top code rises from 0.180 to 0.228 V
and outgrows it. The bench reads the range and the swing as it does at every corner, so this is
the pump's. Spur, flag and static phase hold there (-57.5 dBc, 0 in lock and 1 at
400 ps, 3.6 ps), and the supply-ripple run gives -41.8 dBc against the -50 dBc row.

The run was repeated on commit 08b0613 (`--out /work/runs/cross2/pfdcp_ffhh_base`) and printed the
same -21.2 mV.

### Where the Vds goes

At code 31 and rest the up stack's gate g5 sits at 0.541 V, so the PMOS reference runs at 0.72 V
of Vsg. A common-gate stack leaves saturation once its drain rises past its gate plus one
threshold, whatever its length, so the up stack's range ends near 0.84 V. The down side is the
same story at g6 (0.603 V). There the cascode is already in triode at rest (75 mV across it), so
the stack's own output resistance sets the 2% edge. Neither the up switch nor the cascode bias
can buy the 16 and 21 mV that are missing, because both stacks copy the densest devices of the
pump.

### Attempts

Each attempt ran the bench's calibration deck in scratch form (`pfdcp_cal.sp` of the run above,
the bench's awk for range, swing and margin) at all nine points, with vtune_p at rest and the DC
resistance from a filter operating point at each. The unchanged pump gives the bench's figures
to the last printed digit in this form (-21.2, 94.7, 97.5, 147.7, 60.5, 9.3, 113.6, 140.4 and
85.7 mV at the points of the table below).

In every attempt the stacks get their own gate. An NMOS copy of g6 (three unit devices in series,
Ip/60) feeds a diode-connected PMOS stack, and a PMOS copy of g5 (one finger, Ip/60) feeds a
diode-connected NMOS stack, each of the same unit devices as the source it biases. The finger
counts of the sources and the diodes then set both the fraction and the density.

| Attempt | Up source / diode (levels, fingers) | Down source / diode (levels, fingers) | vcasn stack | ff_hot_high | ss_cold | tt_cold_low | ff_hot_low |
|---|---|---|---|---|---|---|---|
| A | 6, 30 / 12 | 6, 10 / 4 | 11 | -4.0 mV | 56.2 mV | 99.6 mV | 29.0 mV |
| A with a shorter vcasn stack | same | same | 9 (7) | 19.7 (46.6) mV | 4.6 (-32.7) mV | 27.5 (-29.6) mV | |
| B1 | 6, 30 / 12 | 6, 15 / 6 | 11 | -9.9 mV | 77.7 mV | 131.6 mV | 27.1 mV |
| B2 | same | 8, 15 / 6 | 11 | 18.5 mV | 59.7 mV | 107.1 mV | 48.2 mV |
| B3 | same | 6, 15 / 6 | 9 | 19.4 mV | 17.2 mV | 50.3 mV | 52.4 mV |
| B4 | same | 8, 20 / 8 | 11 | 18.0 mV | 74.8 mV | 130.0 mV | 50.8 mV |
| C1 | 6, 28 / 12 | 8, 19 / 8 | 11 | 28.6 mV | 86.7 mV | 145.3 mV | 59.1 mV |
| C2 | 6, 28 / 12 | 8, 24 / 10 | 11 | 24.1 mV | 95.5 mV | 158.4 mV | 57.1 mV |

The lower density alone mends the up side (67 mV in A). On the down side a shorter vcasn stack
trades ff_hot_high against the cold points as before, and it is the longer down stack (eight
levels) that holds the current once the cascode is in triode. B4 drew 6% more calibration current
than the old pump at code 19 at tt, so C1 takes two fingers off the up source and one off the down
source, which brings the fraction back (59.4 against 59.2 uA, mean of up and down at tt).

### Fix

C1 went into circuits/cpp.sp on commit 9927f3e. The up stack is six levels of 28 fingers on a
diode of six levels of 12, and the down stack eight levels of 19 on a diode of eight levels of 8,
about a half and a third of the density of the up and down sources. At the top code at
ff_hot_high the new gates sit 0.14 V above g5 and 0.19 V below g6. The two Ip/60 branches add
50 uA to the pump's supply at code 19 at tt.

The pfdcp bench on commit 9927f3e (schematic, extracted divider, `--samples 0 -j 1`, `signoff sim
crossings/akaquadclock.toml pfdcp --corner C` at the crossings and `signoff sim
signoff/akaquadclock.toml pfdcp --corner C` at tt, ss and ff), with the figures before the change
in parentheses:

| Point | cal_margin_v | Range | Swing | cal_fraction | Spur | Static phase | CPU |
|---|---|---|---|---|---|---|---|
| ff_hot_high | 28.7 mV (-21.2) | 0.375 to 0.926 V | 0.226 V | 0.0408 | -58.0 dBc (-57.5) | 3.4 ps (3.6) | 184 s |
| ff_hot_low | 59.1 mV (9.3) | 0.333 to 0.834 V | 0.178 V | 0.0408 | -57.6 dBc (-57.3) | 5.5 ps (5.7) | 198 s |
| ss_cold | 86.7 mV (60.5) | 0.379 to 0.928 V | 0.104 V | 0.0390 | -57.3 dBc (-57.4) | 4.5 ps (4.7) | 197 s |
| ss_passive_bcs | 168.9 mV (113.6) | 0.285 to 0.867 V | 0.116 V | 0.0407 | -54.9 dBc (-55.1) | 6.4 ps (6.1) | 207 s |
| ff_passive_wcs | 210.8 mV (140.4) | 0.229 to 1.000 V | 0.162 V | 0.0392 | -61.1 dBc (-60.1) | 3.5 ps (3.8) | 226 s |
| tt_cold_low | 145.3 mV (85.7) | 0.295 to 0.906 V | 0.130 V | 0.0393 | -56.6 dBc (-56.9) | 10.6 ps (10.3) | 227 s |
| tt | 168.9 mV (94.7) | 0.244 to 0.932 V | 0.171 V | 0.0398 (0.0396) | -59.6 dBc (-60.4) | 7.4 ps (7.1) | 210 s |
| ss | 152.2 mV (97.5) | 0.282 to 0.870 V | 0.136 V | 0.0405 | -56.6 dBc (-56.9) | 0.2 ps (0.1) | 208 s |
| ff | 199.1 mV (147.7) | 0.203 to 0.990 V | 0.166 V | 0.0395 | -62.9 dBc (-61.9) | 1.3 ps (1.0) | 218 s |

The lock-window flag is 0 in lock and 1 at 400 ps at all nine points. The normal pump currents do
not move (ip_ma 2.428, 1.493, 1.411 and 1.637 mA at ff_hot_high, tt, ss and ff). The supply-ripple
row stays missed, as before, at every point (-41.8 dBc at ff_hot_high), because the oscillator
runs from the raw supply.

The gate-switched mirror chain of `cpp-code-compression.md` came in on top of this fix with longer
stacks again. The figures of the pump as it now stands are in that note.
