# cml2cmos: small output swing and short duty cycle at ss and -40 C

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

## Duty cycle at ss and -40 C

The divider's tails now follow a replica of its output stage (`qdiv-wire-loads.md`), so its
amplifier swing no longer falls at cold. With the converter unchanged, the nominal sample at
ss_cold then swings 0.02 to 1.10 V with a CMOS spacing error of 0.14 ps (commit e1b50f2, `sh
crossings/case.sh cml2cmos ss_cold`, schematic), but every phase has a CMOS duty cycle of 47.5%,
under the 48% of the crossing's criterion. On the extracted divider of commit 5ef86a4 the same
sample gives 46.7% (`signoff sim crossings/akaquadclock.toml quadrature --corner ss_cold --samples
0 -j 1`).

Every corner sits under 50% single-ended, not only ss_cold (48.9% at tt, 48.4% at ss and 49.6% at
ff in the nominal quadrature sample). The second inverter has the same PMOS to NMOS ratio as the
self-biased first one, so it trips near the first stage's mean, and its slower rising edge then
shortens the high time at the mid-level that the bench measures. The shortfall is largest at ss
and -40 C.

## A wider second-stage PMOS, taken back

The second stage's PMOS went from 4 to 5 um (`xa2p`, `xb2p`). Its trip point now sits a little
above the first stage's mean, which lengthens the high time and offsets the slow edge. The first
stage, and with it the load on the divider through the coupling capacitors, is unchanged. A
scratch sweep of the ss_cold deck gave 46.7, 49.2 and 51.2% for 4, 5 and 6 um.

Figures on commit 5ef86a4 with the 5 um PMOS, extracted divider, everything else schematic:

| Run | CMOS duty of the four phases | CMOS spacing error | Divider spacing error, duty |
|---|---|---|---|
| ss_cold, `sh crossings/case.sh cml2cmos ss_cold` | 49.2% | 0.25 ps | 0.39 ps |
| ff_hot_low, same script | 50.9 to 51.0% | 0.21 ps | 0.32 ps |
| ss_passive_bcs, same script | 51.0 to 51.1% | 0.30 ps | 0.35 ps |
| ff_passive_wcs, same script | 50.3 to 50.5% | 1.40 ps | 0.36 ps |
| tt, `signoff sim signoff/akaquadclock.toml quadrature --corner tt --samples 0 -j 1` | 50.6% | 0.36 ps | 0.33 ps, 49.93 to 50.07% |
| ss, same with `--corner ss` | 50.7 to 50.8% | 0.18 ps | 0.57 ps, 49.74 to 49.94% |
| ff, same with `--corner ff` | 50.7% | 0.32 ps | 0.28 ps, 49.99 to 50.10% |
| tt, `--samples 10` | 49.5 to 51.4% | 0.40 to 1.86 ps | 0.33 to 1.30 ps, 49.38 to 50.33% |

The quadrature rows at tt over the ten samples are the same as before the change (1.30 ps and
49.38 to 50.33%). The converter draws 0.41 mA at tt instead of 0.39 mA.

The clean-clone CI run of commit e999d4f then missed two rows at ss that the 4 um converter meets.
The phase buffer behind the converter turns the converter's small duty change into a large one at
ss: its output at ck0 went from 43.8% to 60.4% while its input moved from 48.4% to 51.3%. The
spine drivers of the lane drive invert that, so the lines reached the far lane at about 35% high
time. With two complementary lines both low for 30% of the period, the lane buffer's first-stage
PMOS and the cross-coupled pair stalled both middle nodes near mid-rail (0.36 to 1.15 V), and
the lane outputs swung only 0 to 0.39 V. The lanes bench at ss printed a duty cycle of 35.6 to
37.0% and a spacing drift of 0.103 ps (rows lanes_duty and lanes_settling), against 50.48 to
51.22% and 0.010 ps with the 4 um converter (`signoff sim signoff/akaquadclock.toml lanes
--corner ss --samples 0 -j 1`, commit e999d4f with and without the change, schematic lanes behind
the extracted divider).

A three-stage lane buffer with a latch that holds a low middle node while both lines are low met
the lanes rows at tt, ss and ff with the 5 um converter (duty 48.73 to 50.34% at ss), but it drew
7.04 mW a lane at tt against 5.38 mW, held the duty row only for lines between about 33 and 38%
at ss, and missed it at ss with bcs passives. It was not taken. The converter is back at 4 um,
so the crossing ss_cold again gives 46.7%, and that case stands in `signoff/pending`. The real
cure is a phase buffer whose output duty does not move with its input's edge rate at ss, which
would let the converter centre its own duty without disturbing the lanes.

