# cml2cmos: a current-biased first stage for the cold slow end

## What was seen

At slow transistors, 1.14 V and -40 C some lane outputs lost whole 3.6 GHz cycles under device
mismatch. `signoff sim signoff/akaquadclock.toml lanes --corner ss --at temp=-40 --samples 4 -j 5`
on commit 5cbb7e6 (schematic lanes behind the extracted divider) gave:

| Sample | Far lane | Lost cycles (commit f9ebd7e, same decks) |
|---|---|---|
| nominal | 49.39 to 51.45%, 1.45 ps | 0 |
| 1 | 49.52 to 55.54%, 7.04 ps | 0 |
| 2 | phase 270 swings 55% and has no rising edge in the read windows | 9 |
| 3 | 40.06 to 60.68%, 24.2 ps | 0 |
| 4 | 43.30 to 63.40%, 18.9 ps | 0 |

The decks that signoff wrote were run again in ngspice with the inner nodes written out. In the
nominal sample the converter's first stage swung 65% of vdd, its output ck0 swung 87% with sine-like
edges at 45.3% duty, and the buffer pair brought its output to 49.0%. In sample 3 the converter gave
46.3 and 44.8% on ck0 and ck180 and the pair turned them into 55.0 and 42.9%, each of its four
stages adding 1 to 4 points.

The pair is not the weak part on its own. Driven by ideal complementary pulses at ss and -40 C (a
scratch deck like blocks_phasebuf, seeds 0 to 4), it gave 51.4 to 53.2% with 40 ps and with 90 ps
edges. Driven by complementary sines of 0.79 V peak to peak, the converter's swing there, it stopped
switching in four of the five seeds. Driven by sines of the full 1.14 V it gave 51.8 to 54.1%.

## Cause

The converter's first inverter is biased at its own trip point by a feedback resistor. At ss, -40
C and 1.14 V both of its devices are barely on there, so it draws about 20 uA a path and has a
gain of under 2 at 3.6 GHz. The converter then hands the buffer pair a partial, slow swing, and
the pair's first stages decide the edges near their own thresholds, where a few millivolts of
mismatch move the duty by several points. The spine drivers invert that, and a lane buffer whose
two lines are no longer complementary stalls and drops cycles (note "lanebuf: middle nodes stall
at ss").

## The landed converter

The first-stage PMOS gate has its own coupling capacitor and takes its DC from a diode that a copy
of ib feeds, so the PMOS carries four times that current at every corner (about 200 uA a path at
tt, 120 uA at ss and -40 C). The NMOS gate keeps the feedback resistor and biases itself to carry
the same current. The stage's output then centres on the NMOS gate voltage and not on an inverter
trip point, so a second coupling capacitor and a self-biased 2/4 um inverter bring the swing back to
a trip point before the 2/3.2 um output inverter. There are three inverting stages, so the path to
outp starts at inn. The PMOS gate's coupling capacitor is 54 fF, since 216 fF settled about 3 ns
later after a start.

Figures of commit 9988c6b (`signoff sim signoff/akaquadclock.toml quadrature` and `lanes`,
`--corner C --at temp=-40,125 --samples 0`, schematic behind the extracted divider, nominal
sample):

| Point | Converter duty | Output duty, spacing, swing | Far-lane duty, spacing | Converter current |
|---|---|---|---|---|
| tt, -40 C | 50.48 to 50.51% | 51.03 to 51.09%, 0.18 ps, 107.9% | 49.77 to 49.81%, 0.10 ps | 0.70 mA |
| tt, 125 C | 50.26 to 50.33% | 50.72 to 50.82%, 0.24 ps, 105.3% | 49.24 to 49.36%, 0.17 ps | 0.88 mA |
| ss, -40 C | 49.57 to 49.61% | 50.76 to 50.86%, 0.23 ps, 108.7% | 49.66 to 49.81%, 0.16 ps | 0.55 mA |
| ss, 125 C | 49.41 to 49.46% | 50.26 to 50.39%, 0.30 ps, 104.7% | 48.63 to 48.91%, 0.34 ps | 0.69 mA |
| ff, -40 C | 49.56 to 49.58% | 50.52 to 50.57%, 0.15 ps, 106.8% | 49.74 to 49.78%, 0.09 ps | 0.85 mA |
| ff, 125 C | 49.70 to 49.76% | 50.35 to 50.41%, 0.20 ps, 104.9% | 49.30 to 49.37%, 0.13 ps | 1.08 mA |

Each stage now holds 48 to 52% on its own. The converter's output swings rail to rail (102% at ss
and -40 C in the scratch lanes deck, against 87%), and the buffer pair sits 0.5 to 1.2 points above its
input, as it does behind ideal pulses. Every lanes row, the divider rows and fb_ratio hold at the
six points, and the far lane's settling drift is at most 0.004 ps.

Over the four mismatch samples at ss and -40 C (`--samples 4`) no lane output loses a cycle, and
the far lane runs at 46.38 to 53.19% with 3.37 to 12.28 ps of spacing error and 107% swing. Over
the ten samples at tt the divider's rows are unchanged (1.21 ps, 49.35 to 50.35%). The converters
give 0.56 to 4.03 ps of spacing error there and the outputs 0.60 to 9.13 ps, and the far lane 1.52
to 8.70 ps and 46.58 to 52.71% (`--corner tt --samples 10`). The two locked lanes mismatch rows
wait for the lane correction, and their figures stand in `signoff/pending`. On the old converter
the same kind of run gave 2.03 to 5.03 ps at the far lane. The extra stage and the current-biased
first stage add delay spread, which a lane correction has to remove.

The top bench at tt gives 31.93 mW in all against 31.05 mW. After a start the converters settle
about 3 ns later than before, so the lanes bench now runs 120 input cycles and reads its last two
windows from 13.9 ns.

## Attempts

Every attempt ran in scratch copies of the quadrature or lanes deck that signoff wrote, with the
converter or buffer cells replaced, schematic behind the extracted divider.

| Change | What the decks printed | Result |
|---|---|---|
| duty loop on each converter output, a transconductor and integrator setting the first-stage gate bias in place of its feedback resistor | tt settled at 49.8% only after swinging between 45.7 and 57.5% for 8 ns; at ss and -40 C the loop did not settle in 16 ns. An open-loop sweep showed why: a 50 mV change of the gate bias moved the duty from 35 to 60% at tt, and at ss and -40 C the converter switched only inside a window narrower than that | not taken |
| duty loop acting on trim legs beside the converter's second stage, and on a third stage | tt and ff settled at 50.2 to 50.5%, but at ss and -40 C the loaded stage swung only 61 to 74% and the duty wandered over 35 to 56%; with three stages the loop's control sat at its rail at 58% | not taken |
| second-stage PMOS 5 um | converter 49.5% at ss and -40 C, buffer pairs 44.2 to 58.2% over four samples, far lane dead in two of them | not taken |
| duty loop on each buffer-pair output injecting current into the pair's first-stage node | tt and ff settled at 51.0 and 50.5% (the loop centres the mean, and the duty read at vdd/2 differs by up to a point), but at ss the loop rang over its whole range, since the pair's gain to the injected current is 4 points per volt at tt and 14 to 37 at ss and -40 C | not taken |
| cross-coupled stages of the pair doubled, with and without a cross-coupled output stage | outputs closer to complementary, but 36 to 62% over four samples and lanes dead in three | not taken |
| lane buffer without its cross-coupled pair, or with half of it | lanes still dead in the samples whose lines reach them at 34% high time | not taken |
| CML differential stage ahead of the inverters, tail copied from ib | ib is 31 uA at ss and -40 C, so the stage swung 0.26 to 0.30 V a side, less than the divider's own 0.45 V, and the converter 35 to 43% | not taken |
| first-stage PMOS biased from a copy of ib, then a coupling capacitor and a self-biased stage | as above | landed |

## Crossings

`CROSSING_JOBS=7 sh crossings/run.sh cml2cmos quadrature lanes` on commit f77fa3f (schematic behind
the extracted divider, nominal sample) ran the three benches that hold the converter at the six
crossings. The other blocks were not run again, so the crossing document keeps the sweep of commit
53d6223.

| Crossing | Converter duty | Outputs | Far lane |
|---|---|---|---|
| ss_cold | 49.4 to 49.6%, swing -0.02 to 1.17 V | 50.3 to 50.9%, 0.30 ps | 48.6 to 49.8%, 0.34 ps, drift 0.003 ps |
| ff_hot_low | 50.2 to 50.3% | 50.5 to 50.9%, 0.23 ps | 49.2 to 49.7%, 0.18 ps, drift 0.004 ps |
| ss_passive_bcs | 49.5 to 49.6% | 50.6 to 51.2%, 0.46 ps | 49.1 to 50.3%, 0.73 ps, drift 0.002 ps |
| ff_passive_wcs | 49.4 to 49.5% | 50.2 to 50.5%, 0.21 ps | 49.3 to 49.7%, 0.13 ps, drift 0.004 ps |
| tt_cold_low | 50.3 to 50.6% | 50.8 to 51.2%, 0.27 ps | 49.2 to 49.8%, 0.20 ps, drift 0.001 ps |
| ff_hot_high | 49.6 to 49.8% | 50.3 to 50.6%, 0.20 ps | 49.3 to 49.8%, 0.13 ps, drift 0.003 ps |

The converter and the quadrature bench pass at all six. The lanes cases read "no" only because the
locked drift rows, which wait for the lane correction, print no figure.

## Effect on the loop model

The converters' extra stage adds about 20 ps to the divider delay that the model bench measures
(334 to 353 ps at ff). At ff the calibration's successive approximation then ends on ip_code 18
(96.4% of the target product) instead of 20 (106.7%), both inside its 7% window, and the least
bandwidth over the held bands falls from 4.41 to 3.92 MHz against the 3.75 MHz of the row
(`signoff sim signoff/akaquadclock.toml model --corner ff` on commit 5cbb7e6, against the CI run of
commit 340196d, model). tt and ss keep their codes and bandwidths.

## Lanes bench: skew read across the window start

With the read windows moved to 13.9 ns, the crossing run at tt, 125 C and 1.14 V printed 56 ps of
lane-to-lane skew for phase 270 and 5.9 ps for the others. The skew matches each lane's rising edge
to the nearest edge of lane 1 inside the same window, and one far-lane edge near the start of the
window found lane 1's next edge, a period away, so one edge in five added a period to the mean.
Lane 1's edges are now read from 0.3 ns before the window, more than a period, and the same run
reads 5.91 ps for every phase (commit f77fa3f).
