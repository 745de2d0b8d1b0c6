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
