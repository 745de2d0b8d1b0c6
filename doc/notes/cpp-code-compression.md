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

## Fix

The extra segment of every bit now shares the drain of its base segment and is switched at its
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

## Figures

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

## Benches after the fix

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

## Still open

cal_margin is now missed at ss. The chain reaches 2.82 mA at code 31 at ss instead of 1.94 mA, so
the Ip/24 calibration current moves vtune_p by 0.212 V, while the calibration stacks keep their
current within 2% only up to 0.727 V at that current. The old chain passed this row at ss
(0.079 V) only because its top codes were compressed. For the same reason comply_up_pct at ss
fell from 89.4% to 82.5%, although the output stage is unchanged. Bringing the row back needs
either more headroom in the UP calibration stack and the output stage at 1.14 V, or a smaller
calibration fraction, and both were left unchanged here.

## Held back

The gate-switched chain is not in circuits/cpp.sp. It trades a met row (cal_margin at ss) for a
pump that is geometric at every corner, and the calibration copes with the compressed chain
once the logic keeps the measured code nearest the target (doc/notes/model-ss-trim-step.md):
the model trims ss to code 16 at 107% of the product, with 5.28 to 5.60 MHz of bandwidth. The
chain comes back together with a calibration stack that keeps its 2% range up to about 0.8 V at
1.14 V, or a smaller calibration fraction with the target register scaled to match, so that
both rows hold at ss. Until then the compressed steps at ss stand in signoff/pending.

## Attempts so far

Three attempts at the chain are recorded above, each in the pump's DC testbench: gate switches with
a 64/2 um base (carry step 13.4% at tt, code 31 30% under at ss), gate switches with 16/4 um and
8/4 um bases (10.5% and 11.8%, 17% and 21% under), and the same 16/4 um chain with compensated
segments, which is also the only one run through the pfdcp and model benches. That last chain is
the best. It keeps every step at 3.8 to 7.1% at ss and holds the model's bandwidth rows, but the
pfdcp bench prints cal_margin_v = -56 mV at ss.

A fourth, smaller attempt kept the drain switches and made those of bits 1 and 3 four times wider
(40 and 160 um). The Ip/24 copies of the pfdcp bench's calibration deck at ss (all 32 codes at
rest, mean of up and down) then step 45% into code 16 instead of 60%, but codes 9 to 15 still step
only 1.4 to 3.4%, because the chain's own headroom is the larger cause. It was not kept.

The calibration stacks were since changed for the crossing at ff, 125 C and 1.14 V
(`cpp-crossing-cal-margin.md`). With the present chain the 30 um up calibration switch raises the
top of the 2% range at ss by 12 mV, to 0.807 V in the pfdcp bench, far short of the 56 mV that
the geometric chain needs there. Any chain that
holds its steps at ss reaches about 2.8 mA at code 31, so the calibration swing at ss grows to
about 0.21 V whatever the mirrors look like. The row comes back only with an up calibration stack of
much more headroom at 1.14 V, or with a smaller calibration fraction and the target register
scaled to match, which reaches into the logic and the model. The chain stays held back.
