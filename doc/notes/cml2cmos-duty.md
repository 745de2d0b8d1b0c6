# cml2cmos: duty cycle set by the inverter trip point

## What was seen

The first cut, with a 1 um / 2 um first inverter after each mirror stage, gave outputs that stopped at 0.6 V and never crossed mid-rail at 3.6 GHz in a raw run at tt. With a 4 um PMOS the outputs went rail to rail but ck0 was high for 55.7 % of the period, and a 6 um PMOS gave 42.9 %.

## Cause

The mirror node swings from about 0.3 V to 1.16 V, centred near 0.73 V, while a 1 um / 2 um inverter trips at 0.62 V. The duty cycle moves by about 6 % for each micron of PMOS width, so it is steep in the trip point.

## Fix

The first inverter PMOS is 4.4 um, and a weak cross-coupled inverter pair (0.5 um / 1 um) joins the two first-inverter outputs. It pulls each crossing towards the differential crossing. At tt the raw run gave 50.9 % on ck0 and 49.1 % on ck180 with a delay of 165 ps.

## Open

The mismatch run of the quadrature testbench at tt spreads the single-ended CMOS duty from 41 to 62 % and the CMOS spacing error up to 22 ps. The specification's rows hold at the divider outputs, but the phase buffers see this. A converter with more gain before the inverters, or duty correction, is needed.
