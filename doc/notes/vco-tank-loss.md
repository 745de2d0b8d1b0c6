# vco: no oscillation in the low bands at ss

## What was seen

The vco bench at ss (1.14 V, 125 C) printed overlap_pct = 10.5, a swing of 0.24 V peak to peak in band 3 at vtune_i = 0.6 V, a VCO current of 0.80 mA, and a least swing of 10 mV over the sweep. Bands 5 to 7 did not oscillate. The same design passed at tt.

## Cause

The tank Q was far below the coil's 11. An AC test of the passive tank (pairs removed) showed two culprits. The kit's RF model (rfmode=1) gives every instance a fixed gate resistance plus a non-quasi-static channel, so one 26 um by 0.5 um varactor had a Q of only 2 to 5 at 7.2 GHz, and below 4 in the middle of its C-V step. The band switches were also too narrow. At ss the 48 um switch of bit 2 has about 19 Ohm on, which gives its 204 fF capacitors a Q near 7.

## Fix

Each varactor is now an array of small cells (w = 4 um, l = 0.18 um, one finger), given with m= because the model charges its fixed gate resistance once per instance. A cell has a Q of 22 to 56 over the tuning range. The switches went to 21, 42 and 84 um, for a Q near 20 at ss, and the unit capacitors grew by 10% to make up for the larger off capacitance. The differential tank resistance at ss in band 7 rose to about 360 Ohm, and every band now starts at every corner.
