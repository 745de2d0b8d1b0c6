# qdiv: amplifier swing and low-end racing at the crossings

## What was seen

The divider testbench (300 mV peak differential sine through 50 Ohm and pad capacitance, each
output loaded by cml2cmos and the phase buffers) gave these results at the crossings in its full
sweep from 4 to 12 GHz (schematic, `make crossings`):

| Crossing | Divides by two | Amplifier swing at 7.2 GHz | fmax_ghz |
|---|---|---|---|
| ss, 1.14 V, -40 C, res and cap wcs | 4.0 to 10.0 GHz | 0.34 V | not measured, no point passes |
| ff, 1.14 V, 125 C, res and cap bcs | 7.0 to 9.6 GHz | 0.56 V | not measured, 6.0 to 6.75 GHz fail |
| ss, 1.14 V, 125 C, res and cap bcs | 6.2 to 10.0 GHz | 0.38 V | not measured, no point passes |
| ff, 1.26 V, -40 C, res and cap wcs | 4.0 to 10.2 GHz | 0.50 V | 9.90 |

The bench counts a point as toggling only with at least 0.4 V peak-to-peak differential at both
amplifier outputs, so at the two slow crossings the divider divides correctly but the row's
figure cannot be measured. At the locked ss corner the same bench passes up to 8.70 GHz.

## Cause

At ss and -40 C the constant-gm bias gives 31.5 uA (49.8 uA at tt, 57.8 uA at ss), and every
tail of the latches and amplifiers is mirrored from it, so the swing on the rppd loads falls with
it. At ss with bcs passives the cause is not pinned down yet. The bias rises to 75.7 uA there,
but in the quadrature testbench the divider draws only 17% more than at ss (8.88 against
7.62 mA), so the tails seem to run short of headroom at 1.14 V, and the loads are 10% low.
At ff, 125 C and 1.14 V the latches are fast and the slow edges of the 300 mV sine let the loop
race through both latches, as described in `qdiv-low-frequency.md`, now up to 6.75 GHz instead
of below 5 GHz.

## Status

Closed on the schematic by the replica tail bias and the resize in `qdiv-wire-loads.md`. The tails
now hold 0.42 vdd across a copy of the output load. With 15 fF of wire on each latch output the
crossings gave (commit e1b50f2, `sh crossings/case.sh qdiv X`, schematic):

| Crossing | Divides by two | Amplifier swing at 7.2 GHz | fmax_ghz | span_low_ghz |
|---|---|---|---|---|
| ss, 1.14 V, -40 C, res and cap wcs | 4.0 to 10.7 GHz | 0.86 V | 10.70 | 4.00 |
| ff, 1.14 V, 125 C, res and cap bcs | 6.0 to 10.4 GHz | 0.70 V | 10.30 | 6.00 |
| ss, 1.14 V, 125 C, res and cap bcs | 5.8 to 9.6 GHz | 0.59 V | 9.40 | 5.75 |
| ff, 1.26 V, -40 C, res and cap wcs | 4.0 to 10.7 GHz | 0.92 V | 10.70 | 4.00 |

The racing at ff, 125 C and 1.14 V now starts below 6.0 GHz, under the 6.4 GHz of the
divider_span_low row and the lowest oscillator band.
