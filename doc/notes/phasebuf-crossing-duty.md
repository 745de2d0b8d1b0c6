# phasebuf: duty cycle off at the slow crossings

## What was seen

The phase buffer testbench (3.6 GHz pulse source with 40 ps edges through 50 Ohm, 100 fF
cap_cmim sampler, TSPC clock load on the tap) gave a 53.5% output duty cycle at ss and -40 C
(1.14 V, res and cap wcs) and 53.1% at ss with res and cap at bcs (1.14 V, 125 C), against
50% at the input. The locked corners were already close to the edge, with 51.4% at tt, 52.7% at
ss and 50.4% at ff. At every corner the falling output edge came later than the rising one, by
3.8 ps at tt, 7.6 ps at ss and 9.8 ps at ss and -40 C.

## Cause

Every stage was sized with less PMOS than its NMOS needs for equal edges, and the third stage,
which drives the 38 um output stage and the tap inverter, set most of the imbalance. Its slow
rising edge delays the falling output, and at slow transistors the gap is twice that of tt.

## Fix

The third-stage PMOS was widened from 12 to 13 um. The first stage, and so the load on
cml2cmos, is unchanged. The testbench now gives these duty cycles (schematic, `signoff sim` of
`blocks_phasebuf` and `make crossings`):

| Corner | tt | ss | ff | ss, -40 C | ff, 125 C, 1.14 V | ss, passives bcs | ff, passives wcs |
|---|---|---|---|---|---|---|---|
| before (%) | 51.4 | 52.7 | 50.4 | 53.5 | 49.8 | 53.1 | 50.3 |
| after (%) | 50.1 | 50.5 | 49.6 | 51.5 | 48.8 | 51.0 | 49.4 |

A 14 um PMOS overshot (48.9% at tt and 47.8% at ff, 125 C, 1.14 V), and a narrower
third-stage NMOS of 7 um instead gave 48.2 to 51.1%. The buffer still spreads its duty cycle
by 2.7% over the corners, because the two transistor types move apart between ss and ff.
The output power at tt rose from 1.63 to 1.64 mW.
