# CI run: CPU time per bench

## Where the time goes

The clean-clone CI run of commit 08b0613 (`make test`) took 217.1 CPU-minutes and 64.3 minutes wall
for `signoff run signoff/akaquadclock.toml`, and 3.3 CPU-minutes for the divider's own
configuration. The machine was shared with other simulations throughout, at a load average of 8 to
15 on its 8 cores.

signoff keeps no CPU time per run, and the run logs give none for the deck benches. The time that
ngspice prints under `rusage` ("Transient analysis time") is elapsed time, not CPU time. Two copies
of a 30 ns settling deck, both pinned to one core, each took 14.0 CPU seconds under `/usr/bin/time`
and printed 23.0 s. The table therefore gives each bench's elapsed time summed over its runs, from
the first to the last file of each run folder, and its estimated CPU time, which is that sum scaled
by the ratio of the whole run's CPU time to the summed elapsed time of all runs (13,028 s against
22,970 s, 0.57). The share is good to perhaps 20% for a bench, because the load changed over the
hour. The loop ran in the busiest part of the run, so its share is, if anything, too large.

| Bench | Runs | Elapsed per run (s) | Elapsed, all runs (s) | Estimated CPU (min) | Share |
|---|---|---|---|---|---|
| loop | 3 (tt, ss, ff) | 2813 | 8439 | 79.8 | 37% |
| vco_hold | 3 | 1139 | 3418 | 32.3 | 15% |
| pfdcp | 13 (3 corners, 10 samples) | 195 | 2533 | 23.9 | 11% |
| lanes | 19 (3 corners, 6 temperature ends, 10 samples) | 116 | 2200 | 20.8 | 10% |
| vco_varactor_line (vco) | 3 | 423 | 1268 | 12.0 | 6% |
| filter_ci_fingers (model) | 3 | 382 | 1145 | 10.8 | 5% |
| top | 1 | 798 | 798 | 7.5 | 3% |
| vco | 3 | 234 | 702 | 6.6 | 3% |
| model | 3 | 197 | 591 | 5.6 | 3% |
| quadrature | 16 (6 temperature ends, 10 samples) | 36 | 573 | 5.4 | 2% |
| lanes_swapped_inputs (lanes) | 3 | 186 | 558 | 5.3 | 2% |
| flow | 1 | 461 | 461 | 4.4 | 2% |
| divider | 3 | 56 | 167 | 1.6 | 1% |
| logic_band_compare (logic) | 1 | 71 | 71 | 0.7 | 0% |
| logic | 1 | 46 | 46 | 0.4 | 0% |
| all | 76 | | 22970 | 217.1 | |

The fault runs repeat their row's bench at all three corners, and they ran last, twelve at a time on
two cores each, so their elapsed time overstates their CPU time by up to about half. The
logic_band_compare fault also rebuilds the tools, which is in the total but in no run folder. Inside
the loop bench, ngspice's own times split a corner into the model measurements (145, 138 and 151 s
at tt, ss and ff, CPU time from the shell), the settling run (591, 575 and 582 s elapsed) and the
transistor step run (2111, 1996 and 2008 s elapsed), so the step run is three quarters of the bench.

## Loop bench: blocks behind the outputs held as their loads

The step run simulated the whole top level, yet the Q buffer pair, the second half of presc4 and
the tap dummies of tspc16 only drive the outputs (ck90, ck270 and fb4) or load them, and nothing in
the run reads those. The bench now writes its own copy of the
top level in the run folder, in which those blocks keep only the load that they put on the loop:

| Block | In the step run | Load kept |
|---|---|---|
| xbufq | phasepair_front, the first two cross-coupled stages of both paths | the Q converter's outputs see the same gates, and the first stage the same load |
| xdiv16 | tspc16_core, without the three tap dummies | tap0 sees the same clock input |
| xpresc | presc4_front, the input flip-flop | fb sees the same flip-flop |

The settling run uses presc4_front in the same way, because fb4 is not read there either. The
supplies are ideal sources in both runs, so the cut blocks reach the loop only through their inputs.
The copy is made from the netlists that signoff supplies, and the bench stops if the top level or
the three blocks no longer hold the instances and devices named above. The model bench's divider run
already leaves the Q buffer pair out and loads fb with the prescaler's input flip-flop
alone, for the same reason.

The figures below were taken with the four single phase buffers of commit 08b0613. With the
buffer pairs that replaced them, the I pair stays whole because phase 180 is tied to the feedback
path by its cross-coupled stages, and the Q pair keeps its first two stages. The loop bench at tt on
that top level (`signoff sim signoff/akaquadclock.toml loop --corner tt`, schematic with the
extracted divider) printed locked 1 and model_error_pct 14.48.

This takes out 89 of the 603 transistors of the step run and 40 of the 415 of the settling run. The
iteration count does not change, so the CPU time falls with the device count and with the edges of
the large output stages.

## Staircase runs keep only the written vectors

The oscillator staircase deck (benches/vco_stairs.inc, both `vco` and `vco_hold`) kept every node of
every run in memory, about 450 vectors of 90,000 to 116,000 points each, over 1 GB for the three
runs of `vco_hold` at tt. It now saves only v(outp), v(outn) and i(vddvco), which are the vectors
that it writes and measures. The written waveforms and every figure are the same to the byte (`vco`
at tt, `vco_hold` at ss). The CPU time does not change. Side by side, `vco_hold` at ss took 369 s
before and 371 s after, and `vco` at tt 205 s and 198 s. The change is kept for the memory, because
CI runs eight simulations at once.

## Figures

Before is the loop bench of the clean-clone CI run (commit 08b0613), after is `signoff sim
signoff/akaquadclock.toml loop --corner X --samples 0 -j 1` on this change, both schematic with the
extracted divider.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| locked (rows lock_typical, lock_corners) | 1 | 1 | 1 | 1 | 1 | 1 |
| model_error_pct (row model_agreement) | 14.591 | 14.465 | 10.6858 | 10.6873 | 16.8874 | 16.9371 |
| model_error_cycle | 29 | 29 | 29 | 27 | 25 | 27 |
| check_trim_first_error_mhz | 0.104402 | 0.104402 | -0.125118 | -0.125118 | -0.906635 | -0.891151 |
| check_trim_second_error_mhz | 0.0072 | -0.0090 | 0.145731 | 0.145731 | 0.0535 | 0.0225 |
| check_before_ps | 0.880 | 0.828 | 0.655 | 0.656 | 1.695 | 1.661 |
| check_peak_error_ps | -98.576 | -98.643 | -99.139 | -99.135 | -97.241 | -97.276 |
| zero crossing, settled cycle | 18, 7 | 18, 7 | 19, 8 | 19, 8 | 16, 6 | 16, 6 |
| reference and feedback edges, slips | 33, 33, 0 | same | 34, 34, 0 | same | 31, 31, 0 | same |
| flags after settling, flag at end | 0, 0 | same | 0, 0 | same | 0, 0 | same |
| behavioural_lock_us | 0.597894393 | 0.597894396 | 0.567583454 | 0.567583452 | 0.629608469 | 0.629608226 |
| behavioural_error_ps | 24.0645 | 24.3938 | 30.7442 | 30.8774 | 14.5349 | 14.5533 |
| behavioural slips, lost | 0, 0 | same | 0, 0 | same | 0, 0 | same |

The model measurements, the preset and the model's own step are unchanged to the last digit. Over
the 30, 30 and 28 cycles after the step, the transistor error of each cycle moved by at most 0.18 ps
(tt), 0.012 ps (ss) and 0.061 ps (ff). At ss every trim reading is the same to six digits. At tt and
ff the first trim already differs by up to 15 kHz (2 ppm, or 9 fs on one feedback period), which is
the edge interpolation of two runs that take other time steps, and the second trim carries it on.
The residual that the trim itself leaves is 7 to 146 kHz, so the difference lies well inside the
bench's resolution. model_agreement moved by 0.13, 0.002 and 0.05 points of its 20% limit. At ss the
largest difference lies on a flat stretch of the response, so its cycle moved from 29 to 27 with a
change of hundredths of a picosecond.

## CPU time

The loop runs of the CI run took place at the busiest part of the hour, and the same settling deck
took 3.8 ms an iteration there against 1.7 ms in the runs of this change at a load of 8 to 10, so
the whole runs cannot be compared with the CI run. The parts below ran side by side on the same load
(user and system time of ngspice under `/usr/bin/time`, tt decks of the CI run against the same
decks of this change):

| Run | Before | After | Iterations, before / after |
|---|---|---|---|
| step run, first 20 ns | 121.9 s | 94.1 s (-22.8%) | 28,862 / 28,841 |
| settling run, first 100 ns | 42.1 s | 38.3 s (-9.0%) | 17,678 / 17,438 |

Over the whole runs the iteration counts stay within 0.4% (step run 318,258 / 318,198 at tt, 290,842
/ 290,860 at ss, 303,504 / 303,172 at ff). The whole bench (`signoff sim`, user and system time)
took 1340 s at tt, 1256 s at ss and 1342 s at ff after the change.

In the CI run the step run was 74% of the loop bench and the settling run 21%, so the bench takes
about 19% less, some 15 of its 80 estimated CPU-minutes. The CI run would then come to about 202
CPU-minutes at the load of the clean-clone run.

## Tried and dropped

The staircase gives every stair after a band change 10 ns more before its windows, which is 70 ns of
each run that crosses all eight bands. Only a bit that turns off settles slowly, through its weak
pull-up, so the extra time was given only after such a change (3 of the 7 changes). `vco` at tt then
ran 235 ns instead of 275 ns (181.5 s of CPU, against 198 s an hour earlier), but the stairs moved
by up to 422 ppm, and not only those after the shorter changes, because the switch nodes remember
the whole history of the run. overlap_pct went from 544.56 to 536.51% and band_step_pct from 1.3038
to 1.3187%. That is beyond the staircase's own spread of about 250 ppm, so the change was taken
back.

## What is left

The aim of 150 CPU-minutes is not reached. The largest parts after this change:

| Part | Estimated CPU-minutes | Why it stays |
|---|---|---|
| loop, step run | about 45 | 14.2 open cycles, then 35 closed. The trim needs the oscillator settled, and at ss it still drifts by about 150 kHz between the trims at cycles 11 and 14 (the second reads +146 kHz after the first corrected -125 kHz). The closed part is set by the model's zero crossing and its largest difference (cycle 25 to 29). |
| vco_hold | 32 | every stair of the tables at both temperature ends feeds the hold figure, and the band ends at 27 C give the search's offset at tt |
| pfdcp | 24 | a sample needs both staircases (pfdcp note) |
| lanes and its fault | 26 | lanes.sp is not part of this change |
| fault runs of vco and model | 23 | signoff repeats the row's whole bench at every corner of the row, and a fault cannot be narrowed to one corner |
| loop, settling run | about 15 | 170 cycles, of which the logic's lock detector needs 128 in lock |

The CPU time per iteration depends strongly on the machine's load (a factor of 2.2 above), so the CI
total moves with whatever else runs beside it.

## Outcome

The clean-clone CI run of commit d69cc9a (`CI=true bash .ci/run`, alone on the 8 cores, with the
changes above, the buffer pairs and the faults judged on rows of the typical corner) took 173.5
CPU-minutes and 29.6 minutes wall for `signoff run signoff/akaquadclock.toml`, against 259.3 and
45.9 for commit 7a408e5. The three simulated faults took 174 s of wall time in all, one run each.

## A slower machine, and the lanes bench's steps

The clean-clone CI run of commit 1f113f2 (alone on the 8 cores) took 202.5 CPU-minutes and 34.7
minutes wall for the main sign-off, against 163.7 and 27.6 for commit f7e9607. The only change that
simulates more was the lanes bench's extra window (100 input cycles instead of 90). The wall time
of every bench's runs, summed from the run folders, grew by 10 to 28% (loop 3743 to 4785 s, vco_hold
1154 to 1415 s, pfdcp 1409 to 1715 s, lanes 766 to 1060 s). The crossing sweep of 18380d9 took
10,583 CPU seconds against 9,506 for 3409c5f, with the same decks but the lanes. On the idle machine
afterwards, `signoff sim signoff/akaquadclock.toml lanes --corner tt --samples 0 -j 1` took 182.9
CPU seconds on f7e9607 and 176.2 on 18380d9, so the extra window costs nothing measurable, and
the machine itself had become slower.

To get back a margin, the lanes bench now takes its time steps at 2.778 ps, a hundredth of the
3.6 GHz period, instead of 1.389 ps. At tt (the same command, `-j 3`) its three runs took 91.6
CPU seconds instead of 176.2, and the figures moved by little:

| Far lane at tt | steps of 1.389 ps | steps of 2.778 ps |
|---|---|---|
| spacing error at 27, -40 and 125 C | 0.1177, 0.0716, 0.2131 ps | 0.1172, 0.0693, 0.2118 ps |
| duty cycle at 27 C | 49.651 to 49.681% | 49.646 to 49.677% |
| drift at 27 and -40 C | 0.0019, 0.0020 ps | 0.0020, 0.0039 ps |
| ten samples: spacing error | 2.0292 to 5.0340 ps | 2.0278 to 5.0373 ps |
| ten samples: drift | 0.0007 to 0.0039 ps | 0.0007 to 0.0058 ps |

At ss, -40 C and 1.14 V (`sh crossings/case.sh lanes ss_cold`) the drift is 0.006 ps.

The crossing sweep of commit 53d6223, run right after, took 12,757 CPU seconds against 10,583 for
18380d9, although its only change halves the lanes (981 to 709 s). The decks that did not change
took 23 to 30% more: tspc16 966 to 1193 s, vco 3478 to 4311 s, top 2247 to 2913 s. The CI total
therefore follows the machine's speed at the time of the run more than any change here.

The clean-clone CI run of commit ebfc858 (alone, with the halved lanes bench) took 206.5
CPU-minutes and 36.8 minutes wall for the main sign-off and 4.4 CPU-minutes for the divider's own
configuration. The lanes' summed wall time fell from 1060 to 539 s against the run of 1f113f2, and
every other bench's rose again (loop 4785 to 5023 s, pfdcp 1715 to 1862 s, quadrature 482 to
581 s, vco 610 to 696 s). That run is over the 200 CPU-minute limit. The clean-clone CI run of commit d0be7eb, an hour
later and with the same decks, took 176.1 CPU-minutes and 31.0 minutes wall (qdiv 3.3
CPU-minutes), so the CI time is off the pending list again. The loop bench's step run, a third of
the total, is the next place to cut if the machine slows again.

## Before the bench rework

The clean-clone CI run of commit 0cd6947 (`CI=true bash .ci/run`, alone on the 8 cores apart from
tool builds in other folders) took 186.9 CPU-minutes and 32.4 minutes wall for the main sign-off
and 3.7 CPU-minutes for the divider's configuration. Its verdict was SIGNOFF FAIL on the lock check
alone, because its copy of the locked limits predates the rows of the lane correction, so every
simulation ran. The summed wall time of each bench's run folders, from the first to the last file
of each run:

| Bench | Runs | Wall s, all runs |
|---|---|---|
| loop | 3 | 4437 |
| pfdcp | 13 | 1704 |
| vco_hold | 3 | 1291 |
| vco | 3 | 641 |
| model | 3 | 621 |
| quadrature | 16 | 549 |
| lanes | 19 | 545 |
| top | 1 | 497 |
| flow | 1 | 239 |
| divider | 3 | 214 |
| faults (vco, model, lanes, logic) | 4 | 356 |

`make test` now runs every ngspice call under /usr/bin/time (scripts/ngspice-timed, first on PATH
during the sign-off) and ends with the CPU seconds of each bench (scripts/cpu_table.sh). The first
run of it, `make signoff SIGNOFF_CONFIGS=signoff/qdiv.toml` on commit 11850ff, gave 195.3 CPU
seconds for the divider bench's three runs.

The clean-clone CI run of commit 2094011 (`CI=true bash .ci/run`, empty HOME, alone on the 8
cores) exited 0. The main sign-off ended SIGNOFF OPEN with 43 of 58 spec items, every failure on
the pending list, and faults 4 of 4, and qdiv ended SIGNOFF PASS. Its decks are those of commit
0cd6947, yet it took 255.2 CPU-minutes and 44.4 minutes wall for the main sign-off (qdiv 5.1),
against 186.9 and 32.4 for 0cd6947 a few hours earlier. The divider's three runs in the qdiv
configuration took 263.4 CPU seconds against 195.3 in the morning. Right after the run, on the
idle machine, one divider run at tt took 96.6 CPU seconds without the timing wrapper and 96.2 with
it, so the wrapper costs nothing and the machine itself had slowed by about a third. The CPU
seconds of ngspice by bench in that run (schematic with the extracted divider):

| Bench | Runs | Simulations | CPU s |
|---|---|---|---|
| loop | 3 | 27 | 6283.7 |
| pfdcp | 13 | 108 | 2037.0 |
| vco_hold | 3 | 3 | 1727.2 |
| model | 3 | 31 | 935.6 |
| lanes | 19 | 19 | 831.7 |
| vco | 3 | 3 | 746.4 |
| quadrature | 16 | 16 | 722.1 |
| top | 1 | 6 | 627.3 |
| divider | 3 | 3 | 320.6 |
| filter_ci_fingers (model) | 1 | 6 | 212.2 |
| vco_varactor_line (vco) | 1 | 1 | 175.5 |
| lanes_swapped_inputs (lanes) | 1 | 1 | 22.9 |
| all ngspice runs | | | 14642.5 |

The remaining 10.8 CPU-minutes are the flow, the logic bench, the fault's rebuild and signoff
itself. The run is over the 200 CPU-minutes that CI may take, so the pending list holds the row
ci-cpu again until the benches are cut.

The decks of the command benches have not been moved out of their here-documents, and no CPU time
has been cut yet. The measurements of the loop bench and the trials on the oscillator staircases
made on the way are in the notes "Loop and top benches: decks and CPU time" and "vco and vco_hold:
decks and CPU time". Two more attempts were not landed:

- pfdcp with its decks in files (one deck a run, a parameter file each). At tt every figure that a
  row reads came out as before (spur -59.531 against -59.533 dBc, cal_margin 0.1779 V, static phase
  7.30 ps, schematic with the extracted divider), but the bench took 236 CPU seconds against 239.
  The loaded oscillator's staircases are about 140 s of a corner run and 50 s of a mismatch
  sample's 77 s. Each cheaper form that was measured moved a figure: a 20 ps step limit in the lock
  run moved a sample's static phase by 0.8 ps, and six lock cycles instead of eight moved it by
  0.33 ps at ss. The committed form was not rerun at ss, ff or over the samples, so it was left out.
- The model bench with its decks in files, the two oscillator staircases merged into one run.
  The merged staircase moved the oscillator table. At tt Kvp fell from 324.2 to 314.8 MHz/V, the
  trimmed ip_code went from 18 to 20 and bw_min_mhz from 4.54 to 5.14 MHz (model), well outside any
  tolerance, and the CPU time stayed at 209 s. The likely cause is the first stair of band 4, a
  9 ns start-up stair in the split form and a 3.5 ns band change in the merged one. The fix is to
  keep two staircases with a start-up stair each. It was not landed.
