# cml2cmos: small output swing at ss and -40 C

## What was seen

In the quadrature testbench at ss, 1.14 V and -40 C (res and cap wcs), the nominal sample gave
converter outputs (ck0 to ck270) that swing only 0.45 to 0.74 V, where tt, ss and ff swing rail to
rail. The CMOS period was still drifting when the measurement window opened (278.0 ps against the
divider's 277.78 ps), and the CMOS spacing error read 10.7 ps with duty cycles of 48.1 to 50.4%.
The ten mismatch samples of the same crossing (`signoff sim crossings/akaquadclock.toml quadrature
--corner ss_cold`) gave CMOS spacing errors of 7.8 to 52.8 ps, and in sample 8 ck90 swung only
0.16 to 0.51 V and never crossed mid-rail. In that run the divider's own spacing error reached
4.68 ps in 4 of the 10 samples, against the 3 ps that the specification holds at tt.

## Cause

Two effects add up at slow and cold. The bias block gives 31.5 uA at this crossing instead of
50 uA, so the divider amplifiers' swing at the converter input falls from 0.30 V to 0.19 V
peak-to-peak. The self-biased inverters sit at their own trip point, and with the thresholds of ss
at -40 C they are barely above threshold at 1.14 V. The converter draws 0.083 mA against 0.376 mA
at tt, and its two stages give a gain of only about 1.5 at 3.6 GHz.

## Attempts

Each attempt ran the nominal quadrature deck at the crossing with the converter sizes changed
(schematic, ngspice on the deck that `signoff sim` wrote).

| Change | ck0 swing at ss, -40 C | CMOS spacing error | Result |
|---|---|---|---|
| none | 0.45 to 0.74 V | 10.7 ps | baseline |
| two more inverters in each path | stuck at 1.13 to 1.15 V | 84 ps | offsets of the DC-coupled stages add up |
| first stage doubled (8/16 um) | 0.38 to 0.82 V | 2.6 ps | |
| first stage tripled (12/24 um) | 0.36 to 0.85 V | 2.3 ps | |
| second stage 1.5 times (3/6 um) | 0.49 to 0.79 V | 4.0 ps | |
| first stage doubled, second 1.5 times | 0.41 to 0.89 V | 0.8 ps | rail to rail at every other corner |
| first stage doubled, second doubled | 0.34 to 0.85 V | 2.4 ps | |
| first stage tripled, second doubled | 0.30 to 0.90 V | 1.0 ps | |

The best of these (first stage 8/16 um, second 3/6 um) was put into the block and the quadrature
bench run at tt with its ten mismatch samples. The divider's spacing error then reached 3.04 ps
in sample 6, over the specification's 3 ps (2.86 ps before), because the wider first stage loads
the divider amplifiers through the coupling capacitor. The change was taken back out.

## Status

Open. The divider's tails now follow a replica of its output stage (`qdiv-wire-loads.md`), so its
amplifier swing no longer falls at cold. With the converter unchanged, the nominal sample at
ss_cold then swings 0.02 to 1.10 V with a CMOS spacing error of 0.14 ps (commit e1b50f2, `sh
crossings/case.sh cml2cmos ss_cold`, schematic), but every phase has a CMOS duty cycle of 47.5%,
under the 48% of the crossing's criterion. The crossing stays a listed miss in `doc/crossings.md`.
