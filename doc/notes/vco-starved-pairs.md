# vco: cross-coupled pairs too small to carry the tail current

## What was seen

The first cut had a 10 um NMOS pair and a 20 um PMOS pair at l = 0.13 um, both tied straight across the tank. In a raw ngspice run at tt with an ideal 50 uA into ib and no divider load, the DC point drew 0.47 mA, the tail drain sat at 19 mV, and after 12 ns the tank swing was only 55 mV a side.

## Cause

With both pairs tied to the tank, the NMOS and PMOS gate-source voltages and the tail drop have to share 1.2 V, and the tank common mode settles near 0.6 V. The kit's lv PMOS gives only about 13 uA/um at 0.6 V of |Vgs|, and the lv NMOS about 18 uA/um, so the pairs rather than the mirror set the current, and the small DC current left too little gm for a fast start.

## Fix

The pairs went to 30 um and 60 um, later to 40 um and 80 um, and the tail to l = 0.26 um for more headroom. That was enough at tt, ss and ff, but not at ss and -40 C (see the note on the cold start), which led to the AC-coupled NMOS gates. Wider pairs would add about 1.5 fF of differential tank capacitance per micron and cost tuning range.
