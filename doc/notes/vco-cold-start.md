# vco: no start at ss and -40 C

## What was seen

With both pairs tied straight across the tank (40 um NMOS, 80 um PMOS), the vco passed its bench at tt, ss and ff. A raw ngspice run at the slow and cold crossing (ss, 1.14 V, -40 C) in band 7 at vtune_i = 0.3 V, started with a 2 mV kick, decayed to nothing. The DC point drew 0.36 mA, of which 0.28 mA went through the pairs.

## Cause

At ss and -40 C the NMOS and PMOS thresholds add up to nearly the whole supply, so both pairs sit in weak inversion at the DC point. Each side then gives about 2.8 mS (NMOS) plus 3.1 mS (PMOS), only just above the 5.2 mS that the band 7 tank needs, and the drain conductances take the rest.

## Fix

The NMOS gates are now driven from the opposite drain through 0.7 pF and biased at 0.65 of vdd through 1.5 kOhm. The NMOS gate-source voltage is no longer tied to the tank common mode, so at the DC point the PMOS gets most of the supply. At ss and -40 C the pairs now draw about 0.85 mA at the DC point, and band 7 starts from a 2 mV kick within about 3 ns. The NMOS gate peaks near 1.3 V at tt, and the largest gate-drain voltage stays near 1.2 V.
