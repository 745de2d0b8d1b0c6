# cml2cmos: duty cycle set by the inverter trip point

## What was seen

The first converter was a pair of NMOS differential stages with PMOS mirror loads, each followed by two inverters. In raw runs at tt its outputs first stopped at 0.6 V, and with a stronger first inverter they went rail to rail but ck0 was high for 55.7 % of the period (42.9 % with a 6 um PMOS). A weak cross-coupled pair brought tt to 50.9 %, but the quadrature testbench then gave 40.1 % single-ended duty at ss, and the mismatch run at tt spread it from 41 to 66 % with a CMOS spacing error up to 28 ps.

## Cause

The mirror node swings from about 0.3 V to 1.16 V, and the inverter that follows it trips wherever its own PMOS-to-NMOS strength puts it. Any shift of the node's centre (corner, mirror mismatch, input pair mismatch at l = 0.13 um) becomes a duty error, because the node slews slowly on a 0.2 mA stage.

## Fix

The converter is now AC coupled. Each input drives a 216 fF cap_cmim into a 4 um / 8 um inverter that a 10 kOhm rppd holds at its own trip point, and a second inverter drives the phase buffer. The crossing follows the mean of the CML input, so DC offsets of the divider amplifier are removed as well. In the quadrature testbench the single-ended duty is 49.2 % at tt and the mismatch run at tt gives 47.7 to 50.3 % and a CMOS spacing error of 1.1 to 3.7 ps. The converter draws about 0.38 mA, and the bias current only ends in its diode.

Note that the coupling needs about 3 ns to settle after a start, so a testbench must measure after that.
