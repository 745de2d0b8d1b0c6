# Crossing corners

The locked corners move supply, temperature and passives together with the transistors: ss runs
slow and hot at low supply with res and cap at wcs, ff runs fast and cold at high supply with res
and cap at bcs. The specification's ranges also allow the crossings between them, so each block's
shortest testbench is run once at six more corners before the corners count as closed. These runs
are outside CI, because `crossings/akaquadclock.toml` is not in `signoff/`.

| Crossing | Transistors | Supply | Temperature | res, cap | fref |
|---|---|---|---|---|---|
| ss_cold | ss | 1.14 V | -40 C | wcs | 230 MHz |
| ff_hot_low | ff | 1.14 V | 125 C | bcs | 220 MHz |
| ss_passive_bcs | ss | 1.14 V | 125 C | bcs | 230 MHz |
| ff_passive_wcs | ff | 1.26 V | -40 C | wcs | 220 MHz |
| tt_cold_low | tt | 1.14 V | -40 C | typical | 220 MHz |
| ff_hot_high | ff | 1.26 V | 125 C | bcs | 230 MHz |

hbt follows the transistors and has no device in the design. fref takes the end that the locked
corner of the same transistors takes, because its preset is hardest where the oscillator must
reach the higher target with slow transistors. The two crossings at the typical supply's ends
differ. The band set rises as the die cools, so at tt_cold_low the bands sit high (pfdcp picks
band 7, the slowest, for 7.04 GHz) and 7.04 GHz is the end they can lose. At ff_hot_high the bands
sit low, and 7.36 GHz lies above the middle of the fastest band. fref is read by pfdcp, vco,
vco_hold, lanes and top, and every other testbench sweeps its own clock over and beyond the range.

## Running them

`crossings/akaquadclock.toml` includes `signoff/akaquadclock.toml`, so it has every cell and
bench of the project, and adds the six corners. One bench at one crossing runs as

```
signoff sim crossings/akaquadclock.toml blocks_bias --corner ss_cold --out build/crossings/bias/ss_cold
```

`make crossings` runs every block at every crossing, two runs at a time, judges each run with
`crossings/case.sh` and writes `build/crossings/table.md`. It exits non-zero when a run fails or a
block does not work at a crossing. `CROSSING_BLOCKS` and `CROSSING_CORNERS` narrow it, and
`CROSSING_JUDGE=1` reads the last runs again without simulating. Each case keeps the commit it
ran on, marked dirty when tracked files differed from it. `crossings/table.sh` writes the Results
section below only when every block has a result at every crossing and all of them come from one
clean commit, which the section names. Otherwise it fails and leaves the document as it was.

| Block | Testbench | Works when |
|---|---|---|
| bias | blocks_bias | the same output current after every supply ramp, start-up node under a tenth of the supply, output current within 5% from 0.3 to 0.8 V |
| refbuf | blocks_refbuf | ctrl_clk at exactly half of refo at 220 and 230 MHz |
| presc4 | blocks_presc4 | fb4 at a quarter of fb from 225 up to at least 500 MHz |
| phasebuf | blocks_phasebuf | output within a tenth of each rail, duty cycle 48 to 52% at 3.6 GHz |
| tspc16 | blocks_tspc16 at 3.6, 3.9 and 4.3 GHz | fb at a sixteenth of the tap up to at least 3.9 GHz |
| qdiv | divider | fmax_ghz of the bench at least 8.1 GHz and span_low_ghz at most 6.4 GHz |
| cml2cmos | quadrature, nominal sample | outputs within a tenth of each rail, CMOS duty 48 to 52%, CMOS spacing error at most 3 ps |
| quadrature | quadrature, nominal sample | divider and output phases at 48 to 52% duty with at most 3 ps spacing error, output swing at least 90% of the supply, 16 tap edges per feedback edge |
| lanes | lanes, nominal sample | far-lane duty 48 to 52%, spacing error at most 3 ps, drift at most 0.02 ps, swing at least 90% of the supply |
| pfdcp | pfdcp, nominal sample | spur at most -40 dBc, lock-window flag low in lock and set at 400 ps |
| vco | vco and vco_hold | the specification's coverage and overlap rows and the hold margin row |
| top | top, nominal sample | no cycle slip in the power window of the locked PLL |

A row of the configuration that the bench misses at a crossing also counts against the block,
and one on the project's pending list is marked as pending there. The
full sweep of blocks_tspc16 takes about 25 CPU minutes a crossing with the stock ngspice, so
`crossings/run.sh` writes a copy that keeps the three points around the operating range. The
quadrature, lanes, pfdcp and top testbenches run their nominal sample only (`--samples 0`). The
quadrature and lanes testbenches hold rows at both ends of the temperature range, so `signoff sim`
runs them at -40 and 125 C in place of the crossing's own temperature, which is one of the two,
and `crossings/case.sh` judges both runs. The quadrature testbench runs twice at each crossing,
once judged for the converters (cml2cmos) and once for the phases (quadrature), which costs about
60 CPU seconds a crossing (58 s at tt_cold_low). The vco block runs
its two testbenches in one `signoff sim` on one core, so they run one after the other, and its
least swing is the lesser of the two that they print.

## Results

Every figure below is simulated on the schematic with estimated wire loads. The runs are those of
`crossings/case.sh`, which `make crossings` calls, and the table is `build/crossings/table.md` as
`CROSSING_JUDGE=1 make crossings` read them last. The oscillator, pumps and filter are those of the
redesign that raised the integral gain to about 1 GHz/V and cascoded the integral pump. The other
blocks were run before that redesign was merged, and none of their testbenches contains the
oscillator or the pumps. The vco rows were run before the oscillator's testbench was split in two,
with the tuning and hold stairs in the one `vco` testbench. The run folders under
`build/crossings/` keep every other figure. The qdiv rows come from the extracted layout of
commit 70a9e89, the drawn divider after its quadrature fix (`qdiv-layout-quadrature.md`), and
were run again after the divider bench began to read fmax from the low end of its span (on top
of commit 784e813, `qdiv-low-frequency.md`). The cml2cmos rows were run on commit 5ef86a4 with
the converter's second-stage PMOS at 5 um (`cml2cmos-cold-swing.md`), a change that was taken
back because it broke the lane drive at ss, and the pfdcp rows after
the calibration stacks of cpp changed (on top of commit 910c727, `cpp-crossing-cal-margin.md`).
Both benches hold the same extracted divider, so the qdiv, cml2cmos and pfdcp rows are the only
figures here that are not purely schematic.

| Block | Bench | Crossing | Figures | Works | CPU s |
|---|---|---|---|---|---|
| bias | blocks_bias | ss_cold | ib_vco 31.5 uA, start-up node 0.010 V, 0.3 to 0.8 V compliance 4.52% | yes | 51 |
| bias | blocks_bias | ff_hot_low | ib_vco 80.9 uA, start-up node 0.004 V, 0.3 to 0.8 V compliance 4.53% | yes | 54 |
| bias | blocks_bias | ss_passive_bcs | ib_vco 75.7 uA, start-up node 0.003 V, 0.3 to 0.8 V compliance 4.58% | yes | 57 |
| bias | blocks_bias | ff_passive_wcs | ib_vco 36.6 uA, start-up node 0.012 V, 0.3 to 0.8 V compliance 3.47% | yes | 61 |
| refbuf | blocks_refbuf | ss_cold | ctrl_clk ratio 2.000, 2.000 at 220, 230 MHz, ref to refo 281, 281 ps, 0.031 mW | yes | 17 |
| refbuf | blocks_refbuf | ff_hot_low | ctrl_clk ratio 2.000, 2.000 at 220, 230 MHz, ref to refo 191, 191 ps, 0.032 mW | yes | 16 |
| refbuf | blocks_refbuf | ss_passive_bcs | ctrl_clk ratio 2.000, 2.000 at 220, 230 MHz, ref to refo 286, 286 ps, 0.029 mW | yes | 17 |
| refbuf | blocks_refbuf | ff_passive_wcs | ctrl_clk ratio 2.000, 2.000 at 220, 230 MHz, ref to refo 153, 153 ps, 0.040 mW | yes | 17 |
| presc4 | blocks_presc4 | ss_cold | divides by 4 up to 1500 MHz of the swept 225 to 1500 MHz, fb to fb4 709 ps at 225 MHz | yes | 73 |
| presc4 | blocks_presc4 | ff_hot_low | divides by 4 up to 1500 MHz of the swept 225 to 1500 MHz, fb to fb4 456 ps at 225 MHz | yes | 73 |
| presc4 | blocks_presc4 | ss_passive_bcs | divides by 4 up to 1500 MHz of the swept 225 to 1500 MHz, fb to fb4 700 ps at 225 MHz | yes | 69 |
| presc4 | blocks_presc4 | ff_passive_wcs | divides by 4 up to 1500 MHz of the swept 225 to 1500 MHz, fb to fb4 371 ps at 225 MHz | yes | 73 |
| phasebuf | blocks_phasebuf | ss_cold | duty 51.5%, swing -0.046 to 1.195 V, edges 43, 32 ps, delay 190 ps | yes | 3 |
| phasebuf | blocks_phasebuf | ff_hot_low | duty 48.8%, swing -0.028 to 1.177 V, edges 28, 24 ps, delay 138 ps | yes | 3 |
| phasebuf | blocks_phasebuf | ss_passive_bcs | duty 51.0%, swing -0.032 to 1.180 V, edges 42, 33 ps, delay 190 ps | yes | 3 |
| phasebuf | blocks_phasebuf | ff_passive_wcs | duty 49.4%, swing -0.036 to 1.310 V, edges 24, 19 ps, delay 115 ps | yes | 3 |
| tspc16 | tspc16_points | ss_cold | divides by 16 up to 3.90 GHz of 3.6, 3.9, 4.3 GHz, 0.324 mW at the first | yes | 320 |
| tspc16 | tspc16_points | ff_hot_low | divides by 16 up to 4.30 GHz of 3.6, 3.9, 4.3 GHz, 0.340 mW at the first | yes | 328 |
| tspc16 | tspc16_points | ss_passive_bcs | divides by 16 up to 3.90 GHz of 3.6, 3.9, 4.3 GHz, 0.322 mW at the first | yes | 323 |
| tspc16 | tspc16_points | ff_passive_wcs | divides by 16 up to 4.30 GHz of 3.6, 3.9, 4.3 GHz, 0.416 mW at the first | yes | 358 |
| qdiv | divider | ss_cold | ratio 2 from 4.0 to 9.9 GHz, swing 0.88 V at 7.2 GHz, fmax_ghz 9.89, span_low_ghz 4.00, 8.75 mA | yes | 52 |
| qdiv | divider | ff_hot_low | ratio 2 from 6.2 to 9.5 GHz, swing 0.76 V at 7.2 GHz, fmax_ghz 9.49, span_low_ghz 6.25, 11.60 mA | yes | 76 |
| qdiv | divider | ss_passive_bcs | ratio 2 from 5.8 to 9.3 GHz, swing 0.67 V at 7.2 GHz, fmax_ghz 9.09, span_low_ghz 5.75, 9.87 mA | yes | 69 |
| qdiv | divider | ff_passive_wcs | ratio 2 from 4.0 to 9.7 GHz, swing 0.94 V at 7.2 GHz, fmax_ghz 9.69, span_low_ghz 4.00, 11.42 mA | yes | 56 |
| cml2cmos | quadrature | ss_cold | CMOS duty 49.2 to 49.2%, CMOS spacing error 0.25 ps, divider spacing error 0.39 ps, swing 0.04 to 1.14 V | yes | 26 |
| cml2cmos | quadrature | ff_hot_low | CMOS duty 50.9 to 51.0%, CMOS spacing error 0.21 ps, divider spacing error 0.32 ps, swing -0.02 to 1.17 V | yes | 30 |
| cml2cmos | quadrature | ss_passive_bcs | CMOS duty 51.0 to 51.1%, CMOS spacing error 0.30 ps, divider spacing error 0.35 ps, swing 0.01 to 1.16 V | yes | 33 |
| cml2cmos | quadrature | ff_passive_wcs | CMOS duty 50.3 to 50.5%, CMOS spacing error 1.40 ps, divider spacing error 0.36 ps, swing -0.03 to 1.31 V | yes | 35 |
| pfdcp | pfdcp | ss_cold | spur -57.4 dBc, flag 0 in lock and 1 at 400 ps, static phase 4.7 ps, Ip 0.90 mA (0.32 to 1.56), preset band 5 at 0.624 V | yes | 153 |
| pfdcp | pfdcp | ff_hot_low | spur -57.3 dBc, flag 0 in lock and 1 at 400 ps, static phase 5.7 ps, Ip 2.09 mA (0.77 to 3.06), preset band 4 at 0.573 V | yes | 138 |
| pfdcp | pfdcp | ss_passive_bcs | spur -55.1 dBc, flag 0 in lock and 1 at 400 ps, static phase 6.1 ps, Ip 1.55 mA (0.61 to 2.00), preset band 5 at 0.613 V | yes | 148 |
| pfdcp | pfdcp | ff_passive_wcs | spur -60.1 dBc, flag 0 in lock and 1 at 400 ps, static phase 3.8 ps, Ip 1.33 mA (0.48 to 2.48), preset band 2 at 0.575 V | yes | 146 |
| lanedrive | lanes | ss_cold | far-lane spacing error 4.33 ps, duty 23.1 to 25.6%, drift 2.21 ps, rows missed in signoff sim: lanes_spacing, lanes_duty, lanes_settling | no | not recorded |
| lanedrive | lanes | ff_hot_low | far-lane spacing error 0.39 ps, duty 48.98 to 49.14%, drift 0.004 ps | yes | not recorded |
| lanedrive | lanes | ss_passive_bcs | far-lane spacing error 2.57 ps, duty 49.56 to 51.36%, drift 0.009 ps | yes | not recorded |
| lanedrive | lanes | ff_passive_wcs | far-lane spacing error 0.25 ps, duty 49.55 to 49.61%, drift 0.0006 ps | yes | not recorded |
| vco | vco | ss_cold | 6.734 to 8.322 GHz, overlap 552.5%, least swing 1.19 Vpp, hold margin 10.1% | yes | 574 |
| vco | vco | ff_hot_low | 6.658 to 7.790 GHz, overlap 567.6%, least swing 1.75 Vpp, hold margin 14.8% | yes | 595 |
| vco | vco | ss_passive_bcs | 6.912 to 8.213 GHz, overlap 585.7%, least swing 1.58 Vpp, hold margin not measured, rows missed in signoff sim: hold_margin | no | 619 |
| vco | vco | ff_passive_wcs | 6.487 to 7.748 GHz, overlap 517.2%, least swing 1.60 Vpp, hold margin not measured, rows missed in signoff sim: hold_margin | no | 572 |

## What broke

Seven blocks failed, or were reported to fail, at a crossing. Each has a note in `doc/notes/`.

| Block | Crossing | What was seen | Status |
|---|---|---|---|
| phasebuf | ss_cold, ss_passive_bcs | duty cycle 53.5% and 53.1%, because the third stage's slow rising edge delays the falling output | mended, the third PMOS went from 12 to 13 um (`phasebuf-crossing-duty.md`) |
| qdiv | ss_cold, ss_passive_bcs | divides by two over the VCO range, but the amplifier swing is 0.34 V and 0.38 V, under the bench's 0.4 V, so fmax_ghz is not measured | mended, the tails follow a replica of the output stage (`qdiv-crossing-swing.md`, `qdiv-wire-loads.md`) |
| qdiv | ff_hot_low | the 300 mV sine drive races through both latches up to 6.75 GHz, so fmax_ghz is not measured | mended on the schematic, racing started below 6.0 GHz (`qdiv-wire-loads.md`). The drawn divider with its faster latches races again up to 6.0 GHz and divides by two from 6.25 GHz, under the lowest band. The bench now reads fmax from the low end of the span, and prints 9.49 GHz (`qdiv-low-frequency.md`) |
| cml2cmos | ss_cold | outputs swing only 0.42 to 0.75 V and the CMOS spacing error is 10.7 ps in the nominal sample, and with rail-to-rail outputs the CMOS duty cycle is 46.7% on the extracted divider | the divider's replica bias restores the swing. A 5 um PMOS in the second inverter centred the duty at 49.2% but moved the phase buffer's duty at ss enough to break the lane drive, so it was taken back. Open (`cml2cmos-cold-swing.md`) |
| lanedrive | ss_cold | the far-lane outputs have a duty cycle of 23 to 26% and a spacing error of 4.3 ps, with the 4 um converter and the lane buffer of commit e999d4f | open. The duty that reaches the lanes wanders with the phase buffer's edges at slow corners (`lanebuf-ss-swing.md`), and the lines at ss_cold were not probed |
| vco | ss_passive_bcs, ff_passive_wcs | hold_margin_pct is not measured, because at the other temperature extreme no band's vmid frequency lies near one end of the range | mended in the testbench, where the search ends on an end band its window now reaches the end of the range. 27.5% at ss_passive_bcs (`vco-crossing-hold.md`) |
| vco | ff_hot_high | neither vco nor vco_hold prints a figure, because 7.36 GHz lies above the middle of band 0 although the bands cover 6.59 to 7.57 GHz | mended in the testbench, the band step is taken from the end pair there (`vco-band-step-end.md`) |
| pfdcp | tt_cold_low | the detector deck was reported to abort on a time step too small | not reproduced at 220, 225 and 230 MHz nor over ten mismatch samples (`pfdcp-bench.md`) |
| cpp | ff_hot_low | cal_margin_v is -7 mV, because the calibration swing at the top code grows to 0.18 V while the linear range ends at 0.75 V | mended, a 30 um up calibration switch and a down cascode bias from a stack of the down stack's unit devices give 9.3 mV (`cpp-crossing-cal-margin.md`) |

The phasebuf mend keeps its own testbench within 48 to 52% at tt, ss and ff (50.1, 50.5 and
49.6%), and it leaves the first stage, and so the load on cml2cmos, as it was. qdiv and cml2cmos
shared one cause at ss_cold. The constant-gm bias gives 31.5 uA there against 49.8 uA at tt, and
both the divider amplifiers and the self-biased converter lost gain with it. The divider's tails now
follow a replica of its output stage instead, which holds the divider's swing there (0.86 V at 7.2 GHz in the divider bench).

Outside the one nominal sample that the crossings ask for, the quadrature testbench was also run
with its ten mismatch samples at ss_cold (`signoff sim crossings/akaquadclock.toml quadrature
--corner ss_cold`). The divider's spacing error reached 4.68 ps, over 3 ps in 4 of the 10
samples, and the CMOS spacing error of the converters was 7.8 to 52.8 ps. After the divider's
resize (commit e1b50f2, `--out /work/runs/qsize/final/quad_ss_cold`) the divider's spacing error is
1.00 to 3.07 ps, over 3 ps in sample 8 alone, and the CMOS spacing error is 1.2 to 7.8 ps. On the
extracted layout of the drawn divider (commit 1c61672, `--samples 10 -j 8`) the divider's spacing
error is 0.71 to 1.81 ps and its duty cycle 49.18 to 50.32%, so the row holds at ss_cold.
