# cpp: code range and mismatch off because of weak inversion

## What was seen

A DC testbench of the first pump (ib from an ideal 50 uA source, output held at
0.6 V) gave 1.02 mA at code 0 instead of 0.5 mA and 4.1 mA at code 31, with
the down current 8% above the up current at code 15. After a first resize the
error at code 0 was still 30%, and code 31 reached only 2.43 mA.

## Cause

The mirrors were wide enough to run in weak inversion (Vgs of 0.35 to 0.39 V),
where drain-induced barrier lowering makes the copied current follow the
output's Vds. Every stage copies into a node about 0.3 V away from its diode,
so the five mirrors and the output mirror each added several percent. The
series switch of bit 3 is an NMOS with its source near 0.66 V, and at 4 um it
dropped 0.37 V and pushed its extra segment into triode.

## Fix

The chain devices are now long (2 um) and narrow, so every NMOS diode sits
near 0.5 V and every PMOS diode near 0.65 V. Their sum is close to vdd, so each
mirror output sees about the Vds of its diode. Base and extra segments share a
finger width, the bit 3 switch is 40 um wide, and the extra segments of bits
0, 2 and 4 are widened by 1.07 to 1.19 times to make up for the remaining Vds
error. The down source is trimmed to the up source at 1.5 mA. At tt the pump
now gives 0.53 mA at code 0, 1.49 mA at code 19 and 2.76 mA at code 31, with
up and down within 0.4% at code 19.

## Still open

The top code is 8% short of 3.0 mA because the output mirrors lose current
at the large Vds of the top code, and up and down differ by up to 8% at code 0
and 4% at code 31. The bandwidth calibration trims Ip anyway, so the range
matters only where ff needs the top codes.
