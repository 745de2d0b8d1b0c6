# vco: CPU time in CI

## What was seen

The `vco` bench took 7.6 to 11 CPU-minutes a corner and runs six times in CI (three corners, and
again under the fault vco_varactor_line). Nearly all of it is the transient. Every accepted time
point costs about 2.3 ms with the stock ngspice (3.3 Newton iterations of the PSP and NQS
varactor models), and the step is held at a fiftieth of a 7.2 GHz cycle, so the CPU time follows
the simulated time closely. The post script added 16 to 21 s a corner, because it parsed the
whole run file twice for every stair.

## Fix

The target run no longer steps vtune_i and vtune_p by 0.1 V. Those two stairs gave only
kvi_target_mhz_per_v and kvp_mhz_per_v, which no row, figure or fault reads (the README takes Kvi
and Kvp from the model bench). The run keeps its vmid stair and the four supply stairs, so
target_band, the two pushing figures, swing_vpp and ivco_ma are still printed.

The post script now reads each run file once with awk, writes every stair's last 6.2 ns to its own
short file and takes the swings in the same pass. `pllmeas stair` then reads the short file with
the same windows. On the waveforms of the clean-clone CI run (commit 623d5ae) the new script gives
a vco_points.txt and a post.log byte for byte identical to that run's at all three corners.

| Corner | Simulated time (ns), old to new | Post script CPU (s), old to new |
|---|---|---|
| tt | 680 to 662 (71 to 69 stairs) | 20.5 to 1.5 |
| ss | 527 to 508 (55 to 53 stairs) | 15.7 to 1.0 |
| ff | 527 to 508 (55 to 53 stairs) | 15.6 to 1.1 |

## CPU time

User time of `signoff sim signoff/akaquadclock.toml vco --corner X --samples 0 -j 1`, on this
machine with six to eight other simulations running, so a run varies by about 10% with the load.
The tt pair was run back to back and differs by 35 s, close to the 40 s expected from the stairs
and the post script. The fault vco_varactor_line at tt took 839 s and still misses vco_overlap
(-99.4%, as in the CI run).

| Corner | Before | After |
|---|---|---|
| tt | 795 s (commit 8b970ca, same session) | 760 s |
| ss | 457 to 578 s (earlier runs) | 542 s |
| ff | 495 to 560 s (earlier runs) | 521 s |

## Figures

Schematic. Before is the clean-clone CI run (commit 623d5ae), after is `signoff sim` at commit
6ab5f30. Every stair outside the target run gives the same frequency to the last printed digit,
so fmin_ghz, fmax_ghz, overlap_pct, step_pct, band_step_pct, every kv_bN and all hold figures are
unchanged. Only the supply stairs move, because each now follows a different stair.

| Figure | tt before, after | ss before, after | ff before, after |
|---|---|---|---|
| fmin_ghz | 6.67751, same | 6.69832, same | 6.66097, same |
| fmax_ghz | 7.95385, same | 8.11188, same | 7.76967, same |
| overlap_pct | 543.99, same | 497.52, same | 594.70, same |
| hold_margin_pct | 8.986, same | 9.330, same | 8.430, same |
| band_step_pct | 1.2078, same | 1.5052, same | 1.0433, same |
| pushing_mhz_per_v | -1506, -1516 | -1729, -1742 | -1340, -1350 |
| pushing_vtp_follows_mhz_per_v | -1324, -1306 | -1551, -1555 | -1186, -1174 |

The four supply stairs moved by -198 to +63 ppm. A stair is good to about 250 ppm
(`vco-bench-staircase.md`), which is 30 MHz/V on a 60 mV step, so the pushing figures moved by
less than their resolution (at most 18 MHz/V, 1.4%).

## Shorter stairs

The target of 3 CPU-minutes a corner was not reached. The bench needs 16 band ends at the corner
and the whole table at -40 and 125 C, because at tt every band is one that the search can end on
at one temperature or the other, and 69 stairs of 9.3 ns cost about 11 minutes. Shorter stairs
were tried on the CI waveforms by reading each stair as if it had ended earlier. Against the
9.3 ns reading, 2 ns less settling moves the stairs by 150 to 250 ppm rms (up to 610 ppm) and
leaves two stairs at ss that no longer settle exponentially, which fails the bench. Windows of
1.5 ns move them by 230 to 400 ppm rms, with up to four such stairs a corner. A least-squares fit
of f + b exp(-t/tau) with tau free did no better against the 60 ns runs at tt (up to 710 ppm off
on 5 ns stairs), because the tail after a band switch is not a single exponential.

## Split into a tuning and a hold bench

The fault vco_varactor_line has to fail vco_overlap, which reads only the corner's table, yet its
run also made the full tables at -40 and 125 C that only the hold figures read. We therefore split
the bench in two. `vco` keeps the corner's table and the target run, and prints every figure but
the hold figures. `vco_hold` makes the tables at both temperature extremes and prints the hold
figures, and the row hold_margin now reads vco_hold.hold_margin_pct. The fault simulates only the
row's bench, so it runs `vco` alone. Both decks include one shared part with the circuit and the
staircase code and only name their runs, and both post scripts source one shared part that
measures the stairs and writes the tables.

The runs keep their numbers (1 the corner's full table, 2 its band ends, 3 the full table at
-40 C, 4 at 125 C, 5 the target band). Each run is one transient from its own operating point, so
a run gives the same stairs whichever bench makes it.

| Corner | `vco` runs, simulated time | `vco_hold` runs, simulated time | Joint bench |
|---|---|---|---|
| tt, 27 C | 2, 5, 205 ns | 2, 3, 4, 610 ns | 662 ns |
| ss, 125 C | 1, 5, 280 ns | 1, 3, 456 ns | 508 ns |
| ff, -40 C | 1, 5, 280 ns | 1, 4, 456 ns | 508 ns |

Some stairs now run in both benches. The search's offset in the hold figure is half of
band_step_pct, which is read from the corner's table, so `vco_hold` needs that table too. At tt
it adds the band ends at 27 C (154 ns). At ss and ff the corner's full table is also the table at
that extreme, so `vco_hold` runs only the other extreme, as the joint bench did. `vco` keeps the
full table at ss and ff, so that the band step it prints is the one that `vco_hold` uses and no
figure moves. The six vco runs of CI (three corners and the fault at each) go from 3,355 to
3,052 ns of simulated time, 9% less, and the fault run at tt from 662 to 205 ns.

Reading the band ends alone at ss and ff, as at tt, would take another 298 ns out of CI (about 5
CPU-minutes), but it would change overlap_pct, step_pct and band_step_pct there, which take the
vmid points into account, and `vco_hold` would then use a band step that `vco` does not print.
It was not done.

### CPU time of the split benches

User time of `signoff sim signoff/akaquadclock.toml BENCH --corner X --samples 0 -j 1` at commit
8ace7cf, three runs at a time with other sessions' simulations on the machine. The fault run was
made the same way on a copy of the tree with the fault's patch applied.

| Corner | `vco` | `vco_hold` | `vco` under vco_varactor_line |
|---|---|---|---|
| tt | 190 s | 571 s | 211 s |
| ss | 222 s | 422 s | |
| ff | 230 s | 430 s | |

These runs took 0.79 to 0.94 CPU-seconds per simulated ns, against 1.03 to 1.15 for the joint
bench in the table above, so the machine was less loaded. At this session's rate the six runs
would take 45 CPU-minutes in CI, and at the rate of the joint bench's runs about 55 against 61.
The fault run at tt took 211 s against 839 s.

### Figures of the split benches

Schematic, from the same runs. Every figure of the "after" column in the figures table above is
the same to the last printed digit at all three corners, the pushing figures included, because
the target run follows the same stairs as before. The figures that the table above leaves out
agree with the results of the oscillator's design note ("vco: LC oscillator, coil model and
tuning bench", section "Results") to the digits given there.

| Figure | tt | ss | ff |
|---|---|---|---|
| vco.fmin_ghz | 6.67751 | 6.69832 | 6.66097 |
| vco.fmax_ghz | 7.95385 | 8.11188 | 7.76967 |
| vco.overlap_pct | 543.99 | 497.52 | 594.70 |
| vco.step_pct | 1.2529 | 1.4297 | 1.0756 |
| vco.band_step_pct | 1.2078 | 1.5052 | 1.0433 |
| vco.kv_b0_mhz_per_v to kv_b7_mhz_per_v | 1177.2 to 938.6 | 1260.4 to 972.4 | 1038.0 to 846.0 |
| vco.target_band | 4 | 3 | 5 |
| vco.pushing_mhz_per_v | -1516 | -1742 | -1350 |
| vco.pushing_vtp_follows_mhz_per_v | -1306 | -1555 | -1174 |
| vco.swing_vpp | 1.975 | 1.836 | 2.035 |
| vco.ivco_ma | 2.552 | 2.307 | 2.761 |
| vco.swing_min_vpp | 1.850 | 1.675 | 1.924 |
| vco_hold.hold_margin_pct | 8.986 | 9.330 | 8.430 |
| vco_hold.hold_cold_lock_pct, hold_hot_lock_pct | 8.986, 14.106 | 9.330, 23.190 | 8.430, 11.147 |
| vco_hold.hold_band, hold_target_ghz | 6, 7.2087 | 7, 7.2511 | 6, 7.0711 |
| vco_hold.swing_min_vpp | 1.631 | 1.191 | 1.924 |

Only swing_min_vpp changes in meaning. It was the least swing over every stair of the joint bench
and is now the least over each bench's own stairs. At tt and ss the least swing lies in a table
at a temperature extreme, so `vco` prints more than the joint bench did (1.85 and 1.68 against
1.63 and 1.19 Vpp). The lesser of the two benches' figures is the joint bench's figure at every
corner. No row reads it, and the crossings script takes the lesser of the two.

Under vco_varactor_line at tt, `vco` printed overlap_pct = -99.431 and missed vco_overlap, as the
joint bench did.

## Band ends at every corner

At ss and ff the `vco` bench ran the corner's full table (run 1, 24 stairs), only so that the band
step it printed was the one that `vco_hold` uses there. It now runs the band ends (run 2, 16
stairs) at every corner, as it already did at tt, and `vco_hold` keeps its own full table at the
extremes. The hold figures do not move, because `vco_hold` is unchanged.

The rows read fmin_ghz, fmax_ghz and overlap_pct. The end stairs now follow other stairs (0.3 V
to 0.9 V in one step instead of two), so their settled frequencies move by up to 500 ppm, and the
band step and the overlap lose the vmid points. `vco` then prints a band step at ss and ff that
differs from the one that `vco_hold` uses inside its hold figure (1.5806 against 1.5052% at ss).

| Figure | ss before | ss after | ff before | ff after |
|---|---|---|---|---|
| fmin_ghz (row at most 7.04) | 6.698322 | 6.695636 | 6.660973 | 6.659828 |
| fmax_ghz (row at least 7.36) | 8.111882 | 8.111078 | 7.769665 | 7.765810 |
| overlap_pct (row at least 30) | 497.52 | 468.77 | 594.70 | 581.09 |
| step_pct | 1.4297 | 1.4370 | 1.0756 | 1.0735 |
| band_step_pct | 1.5052 | 1.5806 | 1.0433 | 1.0343 |
| kv_b0 to kv_b7 (MHz/V) | 1260.4 to 972.42 | 1259.0 to 976.69 | 1038.0 to 846.03 | 1031.6 to 848.27 |
| swing_min_vpp | 1.6751 | 1.6750 | 1.9237 | 1.9233 |

target_band, both pushing figures, swing_vpp and ivco_ma are unchanged to the last digit, because
the target run starts afresh. tt is unchanged. Under vco_varactor_line at ss the new bench printed
overlap_pct = -99.590 and missed vco_overlap.

Before is `signoff sim signoff/akaquadclock.toml vco --corner X --samples 0 -j 1` at commit
a1c97ab, after is the same command on this change (schematic), both pairs side by side with two
loop simulations of another session on the machine (load average about 6).

| Corner | Simulated time (ns) | Transient points | ngspice CPU (s), before | after |
|---|---|---|---|---|
| ss | 280 to 205 | 107,455 to 79,419 | 133.1 | 101.2 |
| ff | 280 to 205 | 106,801 to 78,885 | 139.5 | 105.9 |

The saving recurs under the fault at ss and ff, so CI runs four fewer full tables, about 300 ns
or 4 CPU-minutes at the CI run's rate.

### vco_hold, unchanged

`signoff sim signoff/akaquadclock.toml vco_hold --corner X --samples 0 -j 1` at commit a1c97ab
took 323.6 s at tt (610 ns), 232.1 s at ss and 242.2 s at ff (456 ns each), at a load average of
3 to 5. Every stair of its tables feeds the hold figure (all eight bands are ones that the search
can end on at one extreme or the other at tt), and the band ends at 27 C give the search's
offset, so no stair was dropped.
