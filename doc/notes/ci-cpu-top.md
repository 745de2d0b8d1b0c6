# top: CPU time of the power run

The top bench gives the supply power of the locked transistor PLL at tt. It took 24 CPU-minutes
in the clean-clone CI run: the preset search (five 40 ns oscillator runs, 3.6 minutes), an open
run of twelve reference cycles that found the reference delay (7.1 minutes), and a closed run that
repeated the first seven of those cycles before cp_en and then ran sixteen more (13.1 minutes).

## What changed

The open and the closed run are now one run. The deck stops after 3.2 open cycles, measures the
last feedback and reference edges with `meas`, moves the reference with `alter` and resumes, as
the loop bench's phase-step deck does (see `loop-step-run-control.md`). The reference is therefore
the same tanh of a negative cosine with 60 ps edges behind 50 Ω, and cp_en rises a cycle and a half
after the stop. The preset search, the circuit, its loads, the lock-window flag and the time step
are as before.

The power window is now the four cycles from six to ten cycles after cp_en, in place of the eight
cycles from eight to sixteen. cp_en turns on both pump sources, and the supply current then rises
by 2.85 mA with a time constant of about 1.5 reference cycles, because the gate of the 300 µm up
source is charged through the enable gate. In lock the current repeats every four reference
cycles (fb4 runs at fref/4), so four cycles hold a whole period of every clock in the IP. The
closed run of the CI run gives these means at tt:

| Window after cp_en (cycles) | Supply current (mA) | Against 8 to 16 |
|---|---|---|
| 8 to 16 (old window) | 21.3310 | |
| 4 to 8 | 21.2679 | -0.30% |
| 5 to 9 | 21.2991 | -0.15% |
| 6 to 10 (new window) | 21.3151 | -0.075% |
| 8 to 12 | 21.3281 | -0.014% |
| 12 to 16 | 21.3340 | +0.014% |

The new run lasts 14.7 reference cycles, against 35 in the two old runs.

## CPU time

| Corner | Old | New |
|---|---|---|
| tt | 1,440 s (preset 215, open 426, closed 788), CI run | 876 s (preset 250, run 624) |
| ff | over 30 minutes, stopped (below) | 935 s (preset 321, run 608) |

The new run at tt took 95,611 Newton iterations against 227,669 in the two old runs, at about
400 accepted time points a nanosecond in both. Its CPU time per iteration was 6.5 ms against 5.2 ms in the
CI run, because this machine was running eight benches at once. At the CI run's rate the new bench
takes about 12 minutes at tt.

## Figures

All runs are of the schematic. "Old" at tt is the CI run (`signoff run`, clean clone), "new" is
`signoff sim signoff/akaquadclock.toml top --corner tt --samples 0 -j 1`.

| Figure | Old, tt | New, tt | Old window, ff | New window, ff |
|---|---|---|---|---|
| power_mw | 25.5972 | 25.5787 | 28.4280 | 28.4192 |
| supply_ma | 21.3310 | 21.3155 | 22.5619 | 22.5549 |
| slips_at_power | 0 | 0 | 0 | 0 |
| phase_error_at_power_ps | 4.49 | 4.88 | 1.58 | 0.22 |
| area_um2 | 93957.9 | 93957.9 | | |

The power at tt is 0.072% (0.019 mW) below the old figure, well inside the 0.1 mW to which the
row is given. At ff the old bench gave no figures (below), so the two windows are compared in one
longer run of the new deck that went on to 16 cycles after cp_en, with the window of the old bench
(8 to 16) and the new one (6 to 10). The new window reads 0.031% (0.009 mW) low there, and the new
bench itself (`signoff sim signoff/akaquadclock.toml top --corner ff --samples 0 -j 1`) printed the
same 28.4192 mW. The phase error at tt moved from 4.49 to 4.88 ps because it is now the mean of
the four cycles of the window, taken earlier after cp_en.

## Old bench at ff

The old bench was run once at ff for the comparison, on this machine with eight benches running.
Its preset took 4.7 minutes and its open run 9.0 CPU-minutes, and the run was stopped at the
bench's 30-minute limit in the closed run, at 100 ns of its 104 ns, so it gave no figures. At ff
the old bench would not have fitted the CI limit on a loaded machine either.

## Band search of the preset in one run

The preset's binary band search ran a fresh 40 ns oscillator run for every band it tried (bands
3, 5 and 4 at tt), and the secant on vtune_i then started from the chosen band's run. The search is
now one run of 15 ns and 4 ns levels (`benches/band_search.sh`, as in the pfdcp bench), and the
chosen band gets its fresh 40 ns run at 0.6 V, so the secant starts from the same frequency as
before. The preset, and everything after it, is the same whenever the search ends on the same
band. `loop_long` takes its preset from the same function.

At tt the search read bands 3, 5 and 4 at +73.96, -111.80 and -18.49 MHz from 32 fref and chose
band 4, as before. The preset runs then went on as before (band 4 at 0.6 V, at 0.7 V and at
0.61200 V).

| Run | Before (s) | After (s) |
|---|---|---|
| preset, oscillator runs | 131.4 (five of 40 ns) | 87.0 (23 ns search, three of 40 ns) |
| locked run | 225.0 | 210.0 |
| whole `signoff sim signoff/akaquadclock.toml top --corner tt --samples 0 -j 1` | 358.2 | 299.0 |

User and system time of ngspice and of the whole run, before at commit a1c97ab and after with
this change, both at a load average of 2 to 4 (two loop simulations of another session). The
locked run is the same deck, so its 15 s difference is the load.

| Figure | Before, tt | After, tt |
|---|---|---|
| preset_band, preset_vtune_i | 4, 0.612 | 4, 0.612 |
| power_mw | 25.59717 | 25.59717 |
| supply_ma | 21.331 | 21.331 |
| slips_at_power | 0 | 0 |
| phase_error_at_power_ps | -10.085 | -10.085 |
| area_um2 | 93929.64 | 93929.64 |
