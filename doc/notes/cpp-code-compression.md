# cpp: code steps compress at the slow corner

## What was seen

The model bench's `cpp` table at ss (1.14 V, 125 C) was far from the 5.9% steps of ip_code. Code 8
gave 0.73 mA, code 15 0.82 mA, code 16 1.28 mA and code 31 1.98 mA, where code 15 should be 2.38
times code 0 and code 31 six times. A DC testbench of the pump alone (bias block with its consumer
diodes, cpi on itrim, vtune_p held at vdd/2, one operating point for each of the 32 codes and each
direction) repeats the model bench's table at tt to the last digit and gives the following for the
mirror chain as it was. A step is the change of the mean of UP and DN from one code to the next.

| Corner | Code 0 (mA) | Code 31 (mA) | Smallest step | Largest step |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0.532 | 2.76 | 4.1% (code 30) | 11.6% (code 16) |
| ss, 1.14 V, 125 C | 0.527 | 1.94 | 0.9% (code 26) | 54.9% (code 16) |
| ff, 1.26 V, -40 C | 0.587 | 3.05 | 4.2% (code 2) | 11.5% (code 16) |
| ss, 1.14 V, -40 C | 0.318 | 1.56 | 1.7% (code 30) | 20.6% (code 16) |

Even tt and ff miss the step at the carry into bit 4 by 6%.

## Cause

There are two causes. The extra segments of bits 1 and 3 are PMOS devices switched at the drain by
an NMOS into the next NMOS diode, which sits at 0.6 to 0.73 V at ss. With 1.14 V on the gate and
its body at vss, the switch is barely on and its segment falls into triode, so bit 3 gave 1.41
instead of 1.59 at ss. Once the later stages carry their large currents, the diodes of the narrow
2 um chain also need 0.7 to 0.75 V at ss and 125 C, and the mirror outputs into the next diode are
left with 0.38 to 0.45 V, which is about their Vdsat. This is what flattens codes 8 to 15 and 24
to 31.

Once the switches were moved to the gates, a third, smaller effect was left. Each mirror output
loses a little current as the next diode's Vgs rises with its own current, because the output then
sees less Vds. The loss compounds over every stage after the bit, so bit 0 kept only 81% of its
step in the exponent and bit 4 96%. This is what made the carry step 10 to 13% at every corner. It
grows quickly toward weak inversion, where DIBL dominates, so widening the chain for headroom
made it worse (13.4% at the carry at tt with a 64/2 um input diode).

## First gate-switched chain

In this first form the extra segment of every bit shares the drain of its base segment and is switched at its
gate. A transmission gate connects its gate to the mirror's gate line and a small device pulls it
to the rail when the bit is clear, so no switch sits in the current path. The chain devices are
4 um long and in strong inversion (16/4 um for the base of bit 0, against 5/2 um before), which
keeps enough Vds at ss. The extra segments are drawn for r^(2^k / (1 - e)) with e from 0.19
(bit 0) to 0.04 (bit 4), taken from single-bit sweeps at tt, ss and ff. The input diode is 1/16
wider than its output to bring code 0 back to 0.5 mA. The output reference, the up and down
sources, the Ip/24 calibration stacks and the Ip/100 itrim output are unchanged.

Tried on the way, all in the same DC testbench. The ss column is code 31 against six times code 0.

| Chain (base of bit 0) | Carry step at tt | Code 31 at ss |
|---|---|---|
| drain switches, 5/2 um (before) | 11.6% | 39% under |
| gate switches, 64/2 um | 13.4% | 30% under |
| gate switches, 16/4 um | 10.5% | 17% under |
| gate switches, 8/4 um | 11.8% | 21% under, bits 0 to 2 lose headroom |
| gate switches, 16/4 um, compensated segments (committed) | 5.1% | 13% under |

### Its figures

Schematic, DC testbench of the pump alone (scratch deck in the form of the pfdcp bench's current
deck), mean of UP and DN at vtune_p = vdd/2, with the committed circuit.

| Corner | Code 0 (mA) | Code 19 (mA) | Code 31 (mA) | Smallest step | Largest step | UP - DN at code 19 |
|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0.527 | 1.52 | 2.95 | 5.07% (code 16) | 6.00% (code 15) | +0.4% (was +0.3%) |
| ss, 1.14 V, 125 C | 0.538 | 1.53 | 2.82 | 3.77% (code 31) | 7.14% (code 8) | +3.7% (was +3.2%) |
| ff, 1.26 V, -40 C | 0.579 | 1.65 | 3.22 | 5.28% (code 2) | 5.91% (code 15) | -2.9% (was -3.0%) |
| ss, 1.14 V, -40 C | 0.314 | 0.91 | 1.81 | 4.13% (code 16) | 6.23% (code 15) | +3.4% (was +3.3%) |
| ff, 1.14 V, 125 C | 0.799 | 2.24 | 4.00 | 2.96% (code 31) | 8.78% (code 16) | +1.6% |

Every step is monotonic and within 5.9% ± 3% at all five corners. The fast and hot corner sits at
the edge of that window at both ends, because its bias gives 0.8 mA at code 0 and the top codes
run the last mirror into 0.40 V of Vds. The top code at ff is 3.2 mA.

The UP to DN difference follows the output current as before, because the output stage is the same.

### Its benches

The pfdcp bench (`signoff sim signoff/akaquadclock.toml pfdcp --corner C --samples 0 -j 1`,
schematic) gives the following, with the same bench on the old chain in parentheses. CPU time was
254 s at tt, 265 s at ss and 317 s at ff.

| Figure | tt | ss | ff |
|---|---|---|---|
| ip_min_ma | 0.527 (0.532) | 0.538 (0.527) | 0.579 (0.587) |
| ip_ma (code 19) | 1.517 (1.493) | 1.535 (1.411) | 1.654 (1.637) |
| ip_max_ma | 2.954 (2.762) | 2.819 (1.935) | 3.219 (3.050) |
| mismatch_p_pct | 0.42 (0.32) | 3.66 (3.18) | -2.88 (-2.96) |
| comply_up_pct | 93.08 (93.76) | 82.51 (89.43) | 96.62 (96.75) |
| comply_dn_pct | 94.21 (94.24) | 92.38 (94.28) | 93.29 (93.18) |
| cal_range_low_v | 0.332 (0.325) | 0.387 (0.358) | 0.282 (0.274) |
| cal_range_high_v | 0.849 (0.859) | 0.727 (0.795) | 0.933 (0.939) |
| cal_swing_v | 0.187 (0.174) | 0.212 (0.139) | 0.176 (0.166) |
| cal_margin_v (at least 0) | 0.062 (0.085) | -0.056, missed (0.079) | 0.127 (0.143) |
| spur_dbc (at most -40) | -60.0 (-60.1) | -55.9 (-56.3) | -63.4 (-63.3) |
| lockwin (at most 0), lockwin_offset (at least 1) | 0, 1 | 0, 1 | 0, 1 |

`make model-params` regenerated tests/cases/model_{tt,ss,ff}.params (1,248 CPU seconds for the
three corners), and `build/bin/pllmodel run` on each file gives the following (model on the
schematic tables). The ss row before the fix is from the earlier ss file.

| Corner | ip_code untrimmed, trimmed | Trimmed product | bw_min_mhz | bw_max_mhz | peaking_db | lock_us | jitter_ps |
|---|---|---|---|---|---|---|---|
| tt | 19, 18 | 99.9% | 4.57 | 5.07 | 0.61 | 7.07 | 0.549 |
| ss | 19, 14 | 98.5% | 4.77 | 5.06 | 0.53 | 6.70 | 0.821 |
| ff | 19, 20 | 99.4% | 4.48 | 5.38 | 0.76 | 7.15 | 0.384 |
| ss before | 19, 15 | 69.2% | 3.17 | 3.36 | 0.69 | 6.83 | 0.959 |

The pump's current noise record at tt is about 2% above the old one, and jitter_cpp_ps stays at
0.342 ps. The logic bench's sixteen cases on the new files all pass.

## What stood in the way

With the chain above cal_margin was missed at ss. The chain reached 2.82 mA at code 31 at ss
instead of 1.94 mA, so the Ip/24 calibration current moved vtune_p by 0.212 V, while the
calibration stacks of that time kept their current within 2% only up to 0.727 V at that current.
The old chain passed this row at ss (0.079 V) only because its top codes were compressed. For the
same reason comply_up_pct at ss fell from 89.4% to 82.5%, although the output stage is unchanged.
So the chain was held back, and the compressed steps stood in the pending list.

Three attempts at the chain are recorded above, each in the pump's DC testbench: gate switches with
a 64/2 um base (carry step 13.4% at tt, code 31 30% under at ss), gate switches with 16/4 um and
8/4 um bases (10.5% and 11.8%, 17% and 21% under), and the same 16/4 um chain with compensated
segments, which was also run through the pfdcp and model benches. It kept every step at 3.8 to
7.1% at ss and held the model's bandwidth rows, but the pfdcp bench printed cal_margin_v = -56 mV
at ss. A fourth, smaller attempt kept the drain switches and made those of bits 1 and 3 four times
wider (40 and 160 um). The Ip/24 copies then stepped 45% into code 16 instead of 60% at ss, but
codes 9 to 15 still stepped only 1.4 to 3.4%, because the chain's own headroom is the larger
cause. It was not kept.

## Calibration stacks with their own gates

The calibration stacks now take their gates from diode stacks of their own at a lower density
than the up and down sources (`cpp-crossing-cal-margin.md`, commit 9927f3e). That changes the
architecture of the calibration side, and it removes what held the chain back. To see how far it
goes, the chain was first replaced by a behavioural current source into g5 that is exactly
geometric (ib times r^code), and the bench's calibration deck was run in scratch form (all 32
codes at rest, and the sweeps at codes 0, 19 and 31).

| Calibration stacks (up levels, fingers / diode; down levels, fingers / diode) | ss | ff_hot_high | ss_cold |
|---|---|---|---|
| 6, 28 / 12; 8, 19 / 8 (commit 9927f3e) | 30.7 mV | -33.7 mV | |
| 6, 42 / 18; 8, 28 / 12 | 35.7 mV | -34.2 mV | 98.5 mV |
| 8, 42 / 18; 10, 28 / 12 | 50.6 mV | -7.2 mV | 86.2 mV |
| 8, 42 / 18; 14, 28 / 12 | 52.9 mV | 9.3 mV | 66.0 mV |
| 8, 42 / 18; 14, 38 / 16 | 62.0 mV | 17.4 mV | 77.3 mV |
| 8, 42 / 18; 12, 28 / 12, vcasn stack of 10 | 58.3 mV | 10.8 mV | 42.3 mV |

A geometric chain reaches about 4.9 mA at code 31 at ff_hot_high, so the swing there grows to 0.27
V either way, and the stacks of commit 9927f3e miss by 34 mV on the down side. A longer down stack
holds it, and the last full row keeps every point at 17 mV or more.

## The landed chain

The chain was then rebuilt as the gate-switched form of the fix above, in the same scratch form
with the stacks of the last full row. Each step was read from the Ip/24 copies of all 32 codes, and
each bit's gain in r-steps from codes 1, 2, 4, 8 and 16 against code 0 (1, 2, 4, 8 and 16 when
exact).

| Chain | Bit gains at tt | Bit gains at ss | Steps at tt, ss |
|---|---|---|---|
| G1: 16/4 um NMOS, 56/4 um PMOS, single-finger devices | 0.70, 4.41, 2.97, 10.01, 17.16 | 0.61, 3.47, 2.98, 9.61, 16.54 | -11.4 to 24.4%, -5.4 to 19.4% |
| G2: 4/4 um NMOS, 140/4 um PMOS, single-finger devices | 1.02, 7.60, 3.72, 9.27, 17.01 | 0.73, 4.83, 3.53, 9.09, 16.72 | -23.4 to 46.2%, -9.1 to 26.7% |
| G3: as G2 with fingers near 4 um | 1.04, 2.05, 3.75, 8.02, 15.88 | 0.98, 1.98, 3.76, 7.93, 15.80 | 3.8 to 7.0%, 3.3 to 9.9% |
| G4: as G3 with the NMOS 2.5 times wider | 0.95, 2.01, 3.92, 7.91, 15.99 | 0.96, 2.01, 3.91, 7.88, 15.85 | 5.6 to 7.1%, 4.3 to 6.6% |

Devices of one wide finger gave ratios far from their widths, so every chain device now has
fingers near 4 um wide. In G3 the NMOS diodes sat at 0.87 to 0.90 V of Vgs at code 31 at ss, which
left the mirror outputs short of Vds (code 31 at 28.4 r-steps). G4 balances the NMOS and PMOS
overdrives, so the chain loses at most 2.2 r-steps at code 31 (ss_passive_bcs), and 0.4 at tt. The landed chain is
G4 with an input diode 16% wider than the bit-0 base, which brings code 0 to 0.5 mA at tt. The
bit-0 base is 10/4 um with an extra segment of 0.74/4 um, the PMOS diodes are 140/4 and 210/4 um,
and the extra segments take e = 0.19, 0.12, 0.08, 0.06 and 0.04 for bits 0 to 4.

In the same scratch form the landed pump (commit ce4df05) gives:

| Point | cal_margin | Smallest step | Largest step | Code 31 over code 0 |
|---|---|---|---|---|
| tt | 177.9 mV | 5.53% (code 17) | 7.30% (code 16) | 5.87 |
| ss | 82.7 mV | 4.74% (code 31) | 6.64% (code 16) | 5.65 |
| ff | 203.3 mV | 5.47% (code 17) | 8.20% (code 16) | 5.82 |
| ss_cold | 77.7 mV | 4.84% (code 17) | 8.11% (code 16) | 6.13 |
| ff_hot_low | 16.2 mV | 4.62% (code 31) | 6.45% (code 16) | 5.45 |
| ss_passive_bcs | 79.0 mV | 3.53% (code 31) | 6.79% (code 16) | 5.29 |
| ff_passive_wcs | 205.7 mV | 5.39% (code 17) | 8.79% (code 16) | 5.81 |
| tt_cold_low | 148.8 mV | 5.19% (code 17) | 7.92% (code 16) | 5.97 |
| ff_hot_high | 22.3 mV | 5.03% (code 28) | 6.44% (code 16) | 5.62 |

Every step lies within 5.9% ± 3% at the nine points. The carry into bit 4 is the largest step
everywhere, and it reaches 8.8% at ff_passive_wcs.

## Benches on the landed chain

The pfdcp bench on commit ce4df05 (schematic, extracted divider, `--samples 0 -j 1`, `signoff sim
crossings/akaquadclock.toml pfdcp --corner C` at the crossings and `signoff sim
signoff/akaquadclock.toml pfdcp --corner C` at tt, ss and ff) prints the same margins as the
scratch form.

| Point | cal_margin_v | Range | Swing | cal_fraction | ip_min / ip_ma / ip_max (mA) | mismatch_p_pct | comply_up_pct | Spur | Static phase | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot_high | 22.3 mV | 0.334 to 0.925 V | 0.274 V | 0.0408 | 0.877 / 2.490 / 4.642 | 0.23 | 90.4 | -58.1 dBc | 2.9 ps | 222 s |
| ff_hot_low | 16.2 mV | 0.310 to 0.821 V | 0.244 V | 0.0409 | 0.798 / 2.256 / 4.047 | 1.69 | 79.0 | -57.5 dBc | 3.9 ps | 206 s |
| ss_cold | 77.7 mV | 0.370 to 0.945 V | 0.122 V | 0.0395 | 0.324 / 0.925 / 1.793 | 3.44 | 94.5 | -57.2 dBc | 4.8 ps | 240 s |
| ss_passive_bcs | 79.0 mV | 0.290 to 0.832 V | 0.201 V | 0.0412 | 0.674 / 1.915 / 3.238 | 4.77 | 79.7 | -53.9 dBc | 5.5 ps | 251 s |
| ff_passive_wcs | 205.7 mV | 0.216 to 1.000 V | 0.169 V | 0.0394 | 0.475 / 1.340 / 2.559 | -4.55 | 97.0 | -61.2 dBc | 3.5 ps | 242 s |
| tt_cold_low | 148.8 mV | 0.284 to 0.930 V | 0.137 V | 0.0397 | 0.407 / 1.157 / 2.228 | 1.31 | 93.2 | -56.5 dBc | 10.2 ps | 251 s |
| tt | 177.9 mV | 0.218 to 0.949 V | 0.180 V | 0.0400 | 0.528 / 1.505 / 2.889 | 0.37 | 93.3 | -59.5 dBc | 7.3 ps | 248 s |
| ss | 82.7 mV | 0.279 to 0.849 V | 0.208 V | 0.0408 | 0.543 / 1.546 / 2.832 | 3.70 | 82.4 | -56.1 dBc | 0.3 ps | 230 s |
| ff | 203.3 mV | 0.200 to 1.000 V | 0.172 V | 0.0397 | 0.580 / 1.642 / 3.144 | -2.93 | 96.7 | -62.9 dBc | 1.3 ps | 236 s |

The lock-window flag is 0 in lock and 1 at 400 ps at all nine points, and every pfdcp row is met
but the pending supply-ripple row (-41.1 dBc at ff, for example). The top code now reaches 4.64 mA
at ff_hot_high (3.89 mA before), and comply_up_pct falls to 79.0 and 79.7% at ff_hot_low and
ss_passive_bcs and to 82.4% at ss,
as with the earlier geometric chain. No row reads it.

The model bench on the same commit (`signoff sim signoff/akaquadclock.toml model --corner C
--samples 0 -j 1`, model on the schematic tables), with the README's figures in parentheses:

| Corner | Pump steps at 0.6 V (model table) | ip_code, trimmed product | bandwidth_low | bandwidth_high | peaking | lock_time | jitter | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 5.30 to 7.04%, 0.528 to 2.889 mA | 18, 100.2% (18, 99.8%) | 4.54 (4.49) MHz | 4.92 (4.86) MHz | 0.63 (0.63) dB | 7.05 (7.05) us | | 235 s |
| ss | 4.15 to 6.41%, 0.544 to 2.828 mA | 14, 97.5% (16, 105.9%) | 4.73 (5.22) MHz | 4.99 (5.50) MHz | 0.54 (0.51) dB | 7.07 (6.99) us | 0.83 (0.77) ps | 278 s |
| ff | 5.24 to 7.90%, 0.577 to 3.141 mA | 20, 106.7% (20, 106.9%) | 4.41 (4.44) MHz | 5.17 (5.20) MHz | 0.78 (0.78) dB | 7.20 (7.13) us | | 220 s |

Every model row is met at the three corners. At ss the trim now lands on code 14 near the target
instead of code 16 at 106%, because the steps it computes are the steps it gets.

The parameter files of the logic bench (tests/cases/model_{tt,ss,ff}.params) were not made again
here, so `make model-params` and the logic bench are still to be run on this chain.

The ten-sample run at tt (`signoff sim signoff/akaquadclock.toml pfdcp --corner tt --samples 10
-j 2`, 1,096 CPU seconds) prints static_phase_ps from 2.0 to 40.3 ps on commit ce4df05, over the
15 ps stretch row in 4 of the 10 samples. The same run on commit 08b0613, before either pump
change, prints 0.5 to 33.7 ps, over the row in 6 samples (892 CPU seconds). The new devices take
their own mismatch draws, so sample k is a different die in the two runs, and ten samples cannot
tell the two pumps apart. The stretch row stays missed, for the integral pump's reasons
(`cpi-lock-point-mismatch.md`). The top and loop benches were not run on this chain.
