# pfdcp: CPU time in CI

The pfdcp bench runs at tt, ss and ff and for ten mismatch samples at tt, and every run used to make
all fifteen decks. Only static_phase_ps of a sample is read (row static_phase), so a sample now
stops after the lock run and prints fewer figures, which signoff accepts because the other rows
are judged at the corners. The corner runs keep every deck and every figure.

## What changed

| Change | Runs | Figures |
|---|---|---|
| A sample runs only the filter rest, both oscillator staircases, Ii at code 19, the alignment and the lock run | samples | static_phase_ps within 0.26 ps, see below |
| A sample takes its lock point on the chord from 0.6 V to the 0.15 V point, so its lock-point staircase drops the 0.3 V level and the vtune_p step (40 ns in place of 63 ns) | samples | kv_vtune_i up to 1.4 mV higher |
| Pump codes, output levels and steering are set with alter, without alterparam and reset, so the DC deck is parsed once | all | identical, except ip_min_ma at tt (0.532177 to 0.5321885 mA, solver tolerance) |
| The alignment run stops at 1.5 cycles, after the measured edges of the second cycle | all | identical |
| The flag runs last one cycle after the clear and read the flag at its end | corners | identical |
| The band staircase starts with 15 ns and steps every 4 ns (was 20 ns and 5 ns) | all | identical, the same band and side of the target |

The two-cycle flag runs of the CI run were also read at the end of their first cycle. All 24
of them (tt, ss, ff and sample 1) gave the same flag there as at the end of the
second, including the two offsets that bracket each window. The flag is sticky, so a flag that is
set in the first cycle stays set in the second, and the one-cycle run cannot pass a row that the
two-cycle run fails.

The band levels only pick the band, because the second staircase measures it again. The shorter
levels read 6 MHz below to 0.4 MHz above the old ones in all thirteen runs, against a band step of
80 to 100 MHz, and every run picked the same band on the same side of the target.

The chord puts the lock point higher than the quadratic by about a tenth of its distance from
0.6 V (0.9 to 1.4 mV for the samples 9 to 15 mV away), and the static phase of a sample moves with
vtune_i by 0.02 to 0.19 ps per mV, of either sign. A chord to a point 0.05 V away would come closer
at the same cost, but it was not tried.

The ripple run keeps its ten cycles, because the spur at ss still moves by 0.14 dB a cycle at the
end of the run. The lock run keeps its eight, because the integral charge per cycle at tt is
0.004 fC (0.25 ps) smaller over cycles 2 to 5 than over cycles 4 to 7.

## CPU time

CPU seconds of ngspice (user and system of every call) in signoff sim pfdcp at tt, on the shared
8-core machine while the other benches of the project ran (load average 5 to 8). The same deck
took up to twice as long in one run as in another, so the table gives the least time of each
deck over the runs of this work at tt (five corner runs, twelve samples) and the sums. Before, a
sample ran the same decks as a corner. The old and new benches were also run side by side with
--corner tt --samples 2 -j 1.

| Deck | Before | After |
|---|---|---|
| filter at rest | 1.1 | 1.1 |
| band staircase (55 ns, now 43 ns) | 63.4 | 49.9 |
| lock-point staircase (63 ns, a sample 40 ns) | 82.2 | 82.2, a sample 41.0 |
| pump currents | 10.6 | 4.5, a sample 0.8 |
| calibration mode, filter impedance | 16.0 | 16.0, none in a sample |
| alignment | 8.2 | 6.6 (a sample 4.9) |
| lock | 32.4 | 32.4 (a sample 31.6) |
| flag, six runs | 47.9 | 26.7, none in a sample |
| ripple | 43.0 | 43.0, none in a sample |
| corner run | 305 | 262 |
| sample run | 305 | 125 |

Side by side, the tt run took 340 s before and 307 s after, samples 1 and 2 took 474 s and 333 s
before and 157 s and 159 s after, and the whole signoff sim took 1158 and 631 CPU seconds. Over the
ten samples of the after run, a sample took 137 to 227 s.
The bench's share of CI goes from 13 runs of about 305 s (66 minutes) to 3 of 262 s and 10 of
125 s (34 minutes). The aims of 1.5 CPU-minutes a sample and 3.5 a corner are not reached. A
sample still needs both oscillator staircases (about 90 s), because its static phase moves with
vtune_i by up to 0.19 ps per mV and the lock points of the ten samples spread over about 15 mV.

## Figures

Schematic. Before is the clean-clone CI run of `signoff run`, after is signoff sim pfdcp with
--corner tt --samples 10 (tt and the samples), --corner ss and --corner ff. A last run at tt
with the committed bench printed the same figures.

At tt, ss and ff every printed figure is the same as before except ip_min_ma at tt. The rows read:

| Figure | tt | ss | ff |
|---|---|---|---|
| spur_dbc | -60.144 | -56.311 | -63.272 |
| cal_margin_v | 0.08499 | 0.07875 | 0.14304 |
| lockwin, lockwin_offset | 0, 1 | 0, 1 | 0, 1 |
| lockwin_window_ps | 150 | 212.5 | 112.5 |
| static_phase_ps (no mismatch) | 7.303 | 3.294 | 3.285 |

static_phase_ps of the mismatch samples at tt:

| Sample | kv_vtune_i before | after | static_phase_ps before | after |
|---|---|---|---|---|
| 1 | 0.60905 | 0.60998 | 13.792 | 13.697 |
| 2 | 0.60027 | 0.60030 | 1.338 | 1.342 |
| 3 | 0.61158 | 0.61275 | 1.058 | 1.121 |
| 4 | 0.61055 | 0.61170 | 19.622 | 19.664 |
| 5 | 0.61148 | 0.61267 | 5.838 | 5.998 |
| 6 | 0.61413 | 0.61550 | 19.190 | 18.952 |
| 7 | 0.60528 | 0.60585 | 22.830 | 22.750 |
| 8 | 0.59983 | 0.59981 | 20.729 | 20.730 |
| 9 | 0.61359 | 0.61495 | 7.829 | 8.085 |
| 10 | 0.60938 | 0.61031 | 25.767 | 25.750 |

The worst sample is still sample 10, 25.75 ps against 25.77 ps, and the same five samples are
over 15 ps.

## Band search in one run

The band staircase stepped through all eight bands at vtune_i = 0.6 V (15 ns, then 4 ns a band,
43 ns in all) and picked the band nearest 32 fref. The lock-point staircase then starts afresh in
that band and measures it again, so the band levels only pick the band and the side of the target.
They are now a binary search in one run, as the logic's band search does (`benches/band_search.sh`,
shared with the top bench's preset). The deck starts in band 3, stops after each level, reads the
level's frequency from the tank's zero crossings over its last 2.5 ns and moves the band bits
while the run is stopped. Three levels (23 ns) settle every run of this work, four (27 ns) are
the most. pllmeas reads every written level again, and the bench stops if those readings would
have led the search to other bands.

The lock-point staircase, the pumps and every later deck are unchanged, so a run prints the same
figures whenever the search ends on the same band and side of the target as the staircase did.
It did in all thirteen runs below, and every printed figure is the same to the last digit.

| Run | Band levels (MHz from 32 fref) | Band, side |
|---|---|---|
| tt | 3: +73.96, 5: -111.80, 4: -18.49 | 4, below |
| ss | 3: +24.86, 5: -190.06, 4: -88.28 | 3, above |
| ff | 3: +99.45, 5: -56.55, 4: +24.03 | 4, above |

## CPU time

User and system time of ngspice, for each deck through a wrapper around the simulator, and of
the whole `signoff sim` in brackets. Before is commit a1c97ab, after is this change, both run side
by side (schematic) with two loop simulations of another session on the 8-core machine, a load
average of 3 to 6. The band deck went from about 17,000 to about 9,000 transient points in
every run.

| Run | Band deck before (s) | after (s) | Whole run before (s) | after (s) |
|---|---|---|---|---|
| tt, `--samples 10` | 25.3 | 13.4 | 130.5 | 119.5 |
| ten samples of that run | 29.8 each | 15.4 each | 815.2 | 697.2 |
| ss | 29.4 | 15.7 | 131.9 (133.5) | 120.0 (121.5) |
| ff | 33.2 | 15.9 | 133.7 (135.4) | 118.4 (119.9) |

The whole `signoff sim signoff/akaquadclock.toml pfdcp --corner tt --samples 10 -j 1` took 956.8
CPU seconds before and 825.7 after. At tt, ss and ff together with the ten samples that is 1226
against 1067 seconds here, or about 4.5 CPU-minutes less at the CI run's rate (1.7 times this
machine's rate at this load).

## Figures

Schematic, the runs above. Every figure that a corner or a sample prints is the same as before
to the last digit. The rows read:

| Figure | tt | ss | ff |
|---|---|---|---|
| spur_dbc | -60.59765 | -56.43208 | -62.26885 |
| cal_margin_v | 0.08499246 | 0.07875207 | 0.14304117 |
| lockwin, lockwin_offset | 0, 1 | 0, 1 | 0, 1 |
| lockwin_window_ps | 150 | 212.5 | 112.5 |
| static_phase_ps (no mismatch) | 6.35606 | 2.39475 | 1.72162 |

static_phase_ps of the ten samples, before and after: 0.6234, 0.0889, 3.0033, 1.4645, 3.7154,
2.3788, 31.8135, 7.4616, 12.2861 and 3.7375 ps (sample 7 is the worst and misses the stretch row).

## Tried and dropped

A run that went on from the search into the lock-point levels, without the fresh start, saves
another 20 to 30 ns a run. Its 0.6 V level follows a band switch instead of the start, and reads
1.7 to 1.9 MHz higher after 20 ns. That moves the lock point by 1.1 to 1.5 mV, and the static phase
of sample 1 from 0.62 to 0.90 ps (charge_i from -0.285 to -0.262 fC), so it was not kept.

A larger step limit in the lock run moves the static phase: 6.356 ps at 10 ps, 6.372 ps at 20 ps
and 16.59 ps at 40 ps (tt), with the skew moving from -0.17 to -2.18 and -5.66 ps.

The lock run is not settled after eight cycles. The integral charge per cycle at tt is -0.094,
-0.095, -0.099, -0.097 and -0.100 fC over cycles 3 to 7, and -0.304 to -0.279 fC in sample 1, so
a shorter run or window would move the figure too.

Two simulator settings were tried on the tt band staircase and lock decks, each pair started
together. A `.save` of the written vectors gave the same files and took 25.2 against 25.7 s and
14.9 against 15.1 s (a first pair, 38.1 against 33.6 s, went the other way with the load). KLU in
place of Sparse 1.3 took 24.5 against 25.5 s and 14.9 against 15.6 s. Device evaluation takes
most of the time, so neither was kept.
