# cpfilter: Rp returned to a divided mid-rail

## What was seen

The first filter returned Rp to vcm, a 3k/3k rppd divider decoupled by about 11 pF. The review of
the first transistor loop worked the case through: the divider is itself a 1.5 kOhm source with a
pole near 10 MHz, so at the 3.5 MHz crossover the proportional pump saw about 2.8 kOhm behind Rp
instead of 1.5 kOhm, while a DC calibration reads 3 kOhm.

## Fix

Rp is now two 3 kOhm rppd from vtune_p to vdd and to vss. Their Thevenin equivalent is 1.5 kOhm
at vdd/2, with a true AC ground behind it at every frequency, and they draw 0.24 mW. Cp stays at
5.0 pF of cap_cmim to vss, and the divider is gone. Note that the rest of vtune_p now follows
vdd/2, which adds a supply pushing of about Kvp/2 to that of the oscillator itself.

The pfdcp bench measures the filter at every corner. The DC resistance comes from a 10 uA step
into vtune_p with both pumps off, and the impedance at 3.5 MHz from an .ac with the pumps in
place and their outputs held at the lock point through 1 H chokes.

## Pump output resistance

While both pumps conduct, the cpp sources (0.5 um long, not cascoded) add about 3.5 kOhm across
the filter, so the impedance at the crossover drops from about 1.46 kOhm to about 1.03 kOhm at tt.
In lock both pumps conduct for about 0.45 ns of each 4.4 ns cycle and are steered to their dumps
for the rest, where the output sees only the off switches. The bench prints both figures
(zp_fc_ohm and zp_fc_idle_ohm).
