# vco: cross-coupled pairs too small to carry the tail current

## What was seen

The first cut had a 10 um NMOS pair and a 20 um PMOS pair at l = 0.13 um. In a raw ngspice run at tt with an ideal 50 uA into ib and no divider load, the DC point drew 0.47 mA, the tail drain sat at 19 mV, and after 12 ns the tank swing was only 55 mV a side.

## Cause

At 1.2 V the two pairs and the tail share the supply, and the tank common mode settles near 0.63 V. The kit's lv PMOS gives only about 13 uA/um at 0.6 V of |Vgs|, and the lv NMOS about 18 uA/um, so the pairs rather than the mirror set the current. The small DC current left too little gm for a fast start.

## Fix

The pairs went to 30 um (NMOS) and 60 um (PMOS). The tank now oscillates at full swing within a few nanoseconds at every corner. The pairs still hold the current below the 3 mA that the 1:60 mirror would allow (about 2 mA at tt, 1.6 mA at ss), so the tail works as a ceiling that matters only at ff. Wider pairs would add about 1.5 fF of differential tank capacitance per micron and cost tuning range.
