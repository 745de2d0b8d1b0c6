# pllmeas

pllmeas turns the waveforms that our benches write into the figures that the benches print. It reads an ngspice `wrdata` file (written after `set wr_singlescale` and `set wr_vecnames`), finds crossings by linear interpolation between samples, and prints one `name = value` line for each figure. Post scripts call it as `build/bin/pllmeas` from the project root, and `make tools` builds it there.

A signal is a column name exactly as ngspice wrote it in the header (`v(outp)`), or two names joined by a colon (`v(ip):v(in)`) for the difference of the two columns. `--from` and `--to` bound the window in seconds. Option values may carry a SPICE scale suffix, so `--from 20n` and `--fref 225meg` both work.

## Crossing levels

Clock figures are read at a fixed level. A differential signal is always read at 0 V, and a single-ended one at the level given with `--level`, which is vdd/2 for a CMOS node. A single-ended signal without `--level` is bad usage (exit 2). We used to take the midpoint of the trace's own extremes, and with that rule 14 mV of ripple on a dead lane read as a 3.6 GHz clock with 23% duty. One `--level` serves every single-ended signal of a command, so `ratio v(ckp):v(ckn) v(fb4) --level 0.6` reads the pair at 0 V and fb4 at 0.6 V.

Every command that reads a clock (`freq`, `settle`, `edges`, `quad`, `spacing`, `cycles`, `lock`, `pulse`, `ratio`, `stair`, `isf`) first checks that the signal switches at its level. With T the median interval between its rising crossings in the window, there must be at least two rising crossings, and every gap between successive crossings of either direction, as well as the gaps from the start of the window to the first crossing and from the last crossing to the end of the window, must be shorter than T. So each stretch of one period holds at least two crossings, and a clock that stops inside the window fails. A signal that fails exits 1 with an error naming it and saying that it does not switch at that level.

`slips` checks REF alone, because a SIG that stops or never switches is what it counts.

`lock` allows gaps up to 2T, because a slipped cycle leaves one gap near 1.5T, and counting that is the job of its slip rule. A clock that stops for two periods or more still fails. `stair` checks each of its three windows, `settle --windows` each window, and `isf` the part from one spacing before the first kick to the end, where its fit starts.

`events` lists crossings like `edges` but without the switching check. It is for signals that are not clocks (a lock flag that rises once) and for single edges in a window shorter than a period.

## Commands

| command | arguments and options | figures |
|---|---|---|
| `freq` | `FILE SIG [--from --to --level]` | `freq_hz`, `period_s`, `cycles` |
| `settle` | `FILE SIG --tau T [--from --to --level] [--windows FILE]` | `freq_hz`, `window_hz`, `tail_end_hz`, `cycles`, or one `freq_hz` for each window |
| `edges` | `FILE SIG [--falling] [--from --to --level]` | `edge`, once for each crossing |
| `events` | `FILE SIG [--falling] [--from --to --level]` | `edge`, once for each crossing, with no switching check |
| `quad` | `FILE IPOS:INEG QPOS:QNEG [--from --to --level]` | `period_ps`, `spacing_error_ps`, `duty_i_pct`, `duty_q_pct`, `duty_pct` (twice, I then Q) |
| `spacing` | `FILE SIG0 SIG90 SIG180 SIG270 [--from --to --level]` | `period_ps`, `spacing_error_ps` |
| `cycles` | `FILE FAST SLOW [--from --to --level]` | `cycles`, once for each cycle of SLOW |
| `slips` | `FILE SIG REF [--from --to --level]` | `cycles`, `missed_cycles` |
| `swing` | `FILE SIG --vdd V [--from --to]` | `swing_pct` |
| `lock` | `FILE REF FB [--window-ps W] [--last N] [--from --to --level]` | `locked`, `slips`, `ref_edges`, `fb_edges`, `final_error_ps`, `max_error_ps`, `settle_us` |
| `spur` | `FILE VP VI --kvp HZ_PER_V --kvi HZ_PER_V --fref HZ [--from T] [--cycles N]` | `spur_dbc`, `ripple_p_mv`, `ripple_i_mv` |
| `pulse` | `FILE SIG [--from --to --level]` | `width_ps`, `count`, `duty_pct` |
| `mean` | `FILE SIG [--from --to]` | `mean` |
| `integral` | `FILE SIG [--from --to]` | `integral` (signal times seconds) |
| `ratio` | `FILE IN OUT [--from --to --level]` | `fin_hz`, `fout_hz`, `ratio` (fin/fout), `swing_v` (peak-to-peak of OUT) |
| `stair` | `FILE SIG --to T --window W [--level]` | `freq_hz` (settled), `last_hz`, `ratio`, `correction_hz` |
| `bands` | `TABLE [--target HZ]` | `fmin_ghz`, `fmax_ghz`, `overlap_pct`, `step_pct`, `kv_b<band>_mhz_per_v` for each band, and `band_step_pct` with a target |
| `hold` | `COLD HOT --vlow V --vmid V --vhigh V --target-low HZ --target-high HZ --step-pct P --count-error E` | `hold_margin_pct`, `hold_cold_lock_pct`, `hold_hot_lock_pct`, `hold_band`, `hold_target_ghz`, `hold_locked_cold` |
| `isf` | `FILE SIG --first T --spacing T --kicks N --charge Q [--guard T] [--alternate] [--level]` | `period_s`, `fit_residual_ps`, then `kick_phase`, `kick_sensitivity` and `kick_charge` for each kick |
| `phasenoise` | `TABLE` | `harmonic_residual_pct`, `dc_share`, `even_share`, then `offset_hz` and `phase_noise` (rad²/Hz) for each offset |
| `interp` | `TABLE --band B --target HZ` | `vtune` |
| `fmax` | `TABLE` | `fmax_ghz` |
| `area` | `NETLIST [NETLIST ...] --top NAME [--lef FILE]` | `device_area_um2`, `area_um2`, `mos_count`, `mos_area_um2`, `cap_area_um2`, `res_area_um2`, `cell_area_um2`, `ideal_elements` |

A band table holds lines of `band vtune freq_hz`, and an fmax table holds lines of `freq_hz ok` with ok 0 or 1, in any order. Lines that start with `#` are comments, in tables and in waveform files alike.

## Exit codes

| code | meaning |
|---|---|
| 0 | every figure was measured |
| 1 | the figure cannot be measured (too few edges, a clock that does not switch at its level, empty window, a target outside its band, the lowest fmax point failing) |
| 2 | bad usage or bad input (missing or unreadable file, missing column or band, a field that is not a finite number, a short row, time that does not increase) |

On a non-zero exit the reason goes to stderr and nothing is printed on stdout, so a post script never picks up a figure from a failed run. ngspice writes `nan` and `inf` for a failed node, and these count as garbled fields.

## Definitions

Frequency is (n - 1)/(t_last - t_first) over the n rising crossings in the window.

`settle` is for an oscillator that is still settling after a step of its tuning. Each cycle between two rising crossings gives a frequency 1/T at its midpoint t, and these are fitted by least squares to f + b·exp(-(t - t0)/tau), where t0 is the first crossing and tau is given. `freq_hz` is f, the frequency that the tail settles to, `window_hz` is the plain frequency of the window, and `tail_end_hz` is what is left of the tail at the last crossing. It needs at least four cycles. With `--windows` it reads lines of `from to` in seconds from FILE and prints one `freq_hz` for each, in order.

For `quad` we walk the edges in the order I rise, Q rise, I fall, Q fall and back to I rise, always taking the first edge of the expected kind after the previous one. The spacing error is the largest |interval - T/4| over every interval in the window, where T is the mean period of I. Because the walk follows edge kinds, a Q of the wrong sense gives intervals near 3T/4 and a large error rather than a clean result. Duty is the time high divided by the period, summed over the whole cycles of each signal.

`spacing` walks the rising edges of the four phases in turn, from the first rising edge of SIG0, always taking the first rising edge of the next phase after the previous edge. The spacing error is the largest |interval - T/4|, where T is the mean period of SIG0, and at least two whole turns (eight intervals) are needed. A swapped pair then reads as intervals near 3T/4, as in `quad`.

`cycles` counts the rising edges of FAST from each rising edge of SLOW up to the next one, and then from each falling edge of SLOW up to the next one, so a divider by 16 prints `cycles = 16` once for each whole cycle of SLOW between edges of the same kind in the window. It needs two edges of SLOW of one kind, and fails when SLOW has a gap longer than its longest cycle.

`slips` counts the cycles in which SIG does not have exactly one rising edge, against a REF of the same frequency. Each rising edge of SIG gets a phase in the REF cycle that holds it, and the counting windows run from half a period before the circular mean of these phases to half a period after it, one for each REF cycle, so that the edges of SIG fall in their middle. A window aligned with the REF edges would count 0 and 2 in turn for a SIG whose edges sit near them. REF is carried past both ends of the window at the period of its end cycles, and every counting window that lies wholly inside the window is judged, so ten periods give nine or ten. `cycles` is the number judged and `missed_cycles` the number whose count is not one. A SIG without a rising edge has its windows on the REF cycles and misses every one. It needs two whole cycles of REF.

`swing` is 100·(max - min)/vdd over the window. `pulse` also gives `duty_pct`, the time high over the period summed over the whole cycles in the window, as in `quad`.

For `lock` each rising REF edge is paired with the nearest rising FB edge, and the error is t_fb - t_ref, so a positive error means FB lags. Each REF edge owns the span between the midpoints to its neighbouring REF edges, and a slip is a span holding other than exactly one FB edge. Spans that start before the first FB edge or end after the window are not counted. The loop is locked when there are at least N + 1 REF edges, no slips, and each of the last N errors is within ±W (defaults N = 20, W = 20 ps). `final_error_ps` is the mean of the last N errors, `max_error_ps` the largest of their magnitudes, and `settle_us` the time of the last REF edge whose error exceeded W (the first REF edge if none did). `locked = 0` is a normal result with exit 0.

For `spur` the frequency deviation df(t) = kvp·VP + kvi·VI is resampled uniformly (512 points a cycle) over N whole reference periods from `--from` (default N = 4, from the start of the file). A single-bin DFT gives its peak amplitude A at fref, and the sideband is

    spur_dbc = 20·log10(A / (2·fref))

which is the narrowband FM sideband for a modulation index of A/fref. The DC part of the tuning voltages drops out over whole periods. A deviation with no content at fref is reported as -300 dBc.

For `bands` the bands are ordered by their mid-range frequency. For each adjacent pair the step is the mean of f_upper - f_lower over the vtune points the two bands share, and the overlap is 100·(top of the lower band - bottom of the upper band)/step. `overlap_pct` is the least overlap over all pairs, and `step_pct` is the mean step as a percentage of the centre of the whole range. The gain of a band is the frequency change between its lowest and highest vtune points divided by their voltage difference. `interp` interpolates linearly between the two points that bracket the target.

With `--target`, `band_step_pct` is the step of the adjacent pair whose mid-range frequencies lie either side of the target, as a percentage of the target.

`stair` reads an oscillator that settles after a step of its tuning. It measures the frequency f1, f2, f3 in three windows of length W that end at T, and extrapolates an exponential approach from them (Aitken's method):

    freq_hz = f3 + (f3 - f2)·r/(1 - r),   r = (f3 - f2)/(f2 - f1)

A change f3 - f2 below 100 ppm of f3 counts as settled and gives f3. Otherwise r must lie in (0, 0.9], and a stair that rings or drifts more slowly than that cannot be measured.

For `hold` the two tables hold the bands at the two temperature extremes. The search's offset is half the band step plus the count error, o = P/200 + E, and it can end on a band whose frequency at vmid at the lock temperature lies within o of the target, which gives each band a range of targets [f_mid/(1 + o), f_mid/(1 - o)], clipped to the target range. For a target f the margin at one temperature is the share of the reach on the side of vmid where f lies that is left beyond f, 100·(f(vhigh) - f)/(f(vhigh) - f(vmid)) above f(vmid) and 100·(f - f(vlow))/(f(vmid) - f(vlow)) below it. The margin of a lock is the smaller of its values at the lock temperature and at the other one, and because it is concave in f its least value over a band's range lies at an end of it. `hold_cold_lock_pct` is the least over every band locked in the cold table, `hold_hot_lock_pct` the same for the hot table, and `hold_margin_pct` the smaller of the two, with the band, the target and the lock temperature where it lies. vmid may fall between table points and is then interpolated. A band that the search can end on but that is missing from the other table, a vlow, vmid or vhigh that a band does not span, and bad settings are bad input. A band whose frequency does not rise through vlow, vmid and vhigh, or a target that no band covers, cannot be measured.

`fmax` is the highest listed frequency at or below which every listed point passes.

For `isf` the oscillator in SIG was kicked N times, at `--first` and every `--spacing` after it, each time with the charge Q. The rising crossings from one spacing before the first kick are fitted by least squares as a drift (a fifth-order polynomial in time, for a bias that still settles) plus a step in crossing time after each kick. Crossings closer than `--guard` (default 0.2 ns) after a kick are left out, so the step is read once the amplitude has recovered. A step dt in a cycle of length T gives

    kick_sensitivity = -2·pi·dt / (T·Q)

in rad/C, positive when the kick advances the phase, where Q changes sign on every second kick with `--alternate`, and `kick_phase` is the kick's time after the last rising crossing before it, as a fraction of that cycle. `fit_residual_ps` is the rms misfit of the crossing times.

A `phasenoise` table holds `kick PHASE SENSITIVITY CHARGE` lines from `isf`, and for frozen points 0 to M-1, equally spaced over the cycle, a `white POINT VALUE` line (noise current near the carrier, A²/Hz) and `low POINT FREQ VALUE` lines (noise current at low offsets). Every point must have the same offsets. The sensitivity g(x) is fitted with three harmonics, the densities are interpolated linearly around the cycle, and with averages over the cycle

    phase_noise(f) = (<g²·S_white> - <g·√S_white>² + <g·√S_low(f)>²) / (2·pi·f)²

which is the free-running phase noise, single-sided. The first two terms are the white noise near the carrier and its harmonics less its share near DC, and the last is the real low-offset spectrum (flicker) through the mean of g, as if every source there were modulated alike over the cycle. When the kicks carry both signs, a term Q·e(x) with two harmonics is fitted beside g and left out, because it is the part of each step that goes with the square of the charge. `dc_share` is the mean of g over its rms, `even_share` the rms of Q·e over the rms of g (0 with one sign), and `harmonic_residual_pct` the rms misfit of the kicks to the whole fit.

For `area` we read the `.subckt` definitions of every netlist given, expand the hierarchy from the `--top` subcircuit and add up a drawn-area estimate for each device instance reached, with w and l in um:

| device | area (um2) |
|---|---|
| `sg13_lv_nmos`, `sg13_lv_pmos` | m·(w/ng + 0.3)·(ng·(l + 0.38) + 0.68) |
| `cap_cmim` | (w + 0.6)·(l + 0.6) |
| `rppd` | (w + 0.4)·(l + 1.72) |
| `sg13g2_*` standard cell | SIZE of its MACRO in the LEF |
| `cparasitic`, `rparasitic`, R, L, C, V, I | 0, counted in `ideal_elements` |

ng and m default to 1. An m on any other instance scales its area and counts in the same way, so it works for capacitors, resistors, cells and whole subcircuits. The LEF defaults to the kit's sg13g2_stdcell.lef under $PDK_ROOT, and a standard cell is always taken from it even when its own `.subckt` is also given. `area_um2` is twice `device_area_um2`, a rough allowance for spacing, wells and routing. Names are case-insensitive, and `.include` and the other dot cards are skipped. Parameter values are numbers with an optional scale suffix, and a value in braces or quotes is only accepted when it holds a plain number, because we do not evaluate `.param` expressions. An expression, a missing w or l, an undefined subcircuit, a node count that does not match the definition and any other element type (M, D, Q and so on) are bad input.

## Tests

`make test-measure` builds everything and runs ctest. Every case runs the built tool on a synthetic waveform in tests/cases whose answer is known in closed form, and checks the exit code and each figure against a tolerance. The case files are written by tests/cases/generate.cpp, and `make cases` rewrites them. The `cases_match_generator` test fails when the committed files and the generator disagree. The `area` cases are the exception, as they read the hand-written netlists area_pll.sp and area_bad.sp and the LEF fixture area_cells.lef, which the generator leaves alone. Their expected figures follow from the formulas above.

The level cases hold 14 mV of ripple that never reaches vdd/2 or a zero difference, a clock that stops halfway through the file, and a sine of 0.8 V about 0.7 V clipped to 0.2 and 1.2 V. The ripple and the stopped clock must fail every clock command. The clipped sine has 53.99% duty at 0.6 V and 50% at its midpoint of 0.7 V, which is what the old midpoint rule read, so its cases show that the level is the one given.
