# pllmeas

pllmeas turns the waveforms that our benches write into the figures that the benches print. It reads an ngspice `wrdata` file (written after `set wr_singlescale` and `set wr_vecnames`), finds crossings by linear interpolation between samples, and prints one `name = value` line for each figure. Post scripts call it as `build/bin/pllmeas` from the project root, and `make tools` builds it there.

A signal is a column name exactly as ngspice wrote it in the header (`v(outp)`), or two names joined by a colon (`v(ip):v(in)`) for the difference of the two columns. Crossings are taken at 0 V for a differential signal and at the midpoint of the signal's minimum and maximum inside the window otherwise, unless `--level` is given. `--from` and `--to` bound the window in seconds. Option values may carry a SPICE scale suffix, so `--from 20n` and `--fref 225meg` both work.

## Commands

| command | arguments and options | figures |
|---|---|---|
| `freq` | `FILE SIG [--from --to --level]` | `freq_hz`, `period_s`, `cycles` |
| `edges` | `FILE SIG [--falling] [--from --to --level]` | `edge`, once for each crossing |
| `quad` | `FILE IPOS:INEG QPOS:QNEG [--from --to]` | `period_ps`, `spacing_error_ps`, `duty_i_pct`, `duty_q_pct`, `duty_pct` (twice, I then Q) |
| `lock` | `FILE REF FB [--window-ps W] [--last N] [--from --to --level]` | `locked`, `slips`, `ref_edges`, `fb_edges`, `final_error_ps`, `max_error_ps`, `settle_us` |
| `spur` | `FILE VP VI --kvp HZ_PER_V --kvi HZ_PER_V --fref HZ [--from T] [--cycles N]` | `spur_dbc`, `ripple_p_mv`, `ripple_i_mv` |
| `pulse` | `FILE SIG [--from --to --level]` | `width_ps`, `count` |
| `mean` | `FILE SIG [--from --to]` | `mean` |
| `integral` | `FILE SIG [--from --to]` | `integral` (signal times seconds) |
| `ratio` | `FILE IN OUT [--from --to]` | `fin_hz`, `fout_hz`, `ratio` (fin/fout), `swing_v` (peak-to-peak of OUT) |
| `bands` | `TABLE` | `fmin_ghz`, `fmax_ghz`, `overlap_pct`, `step_pct`, `kv_b<band>_mhz_per_v` for each band |
| `interp` | `TABLE --band B --target HZ` | `vtune` |
| `fmax` | `TABLE` | `fmax_ghz` |
| `area` | `NETLIST [NETLIST ...] --top NAME [--lef FILE]` | `device_area_um2`, `area_um2`, `mos_count`, `mos_area_um2`, `cap_area_um2`, `res_area_um2`, `cell_area_um2`, `ideal_elements` |

A band table holds lines of `band vtune freq_hz`, and an fmax table holds lines of `freq_hz ok` with ok 0 or 1, in any order. Lines that start with `#` are comments, in tables and in waveform files alike.

## Exit codes

| code | meaning |
|---|---|
| 0 | every figure was measured |
| 1 | the figure cannot be measured (too few edges, empty window, a target outside its band, the lowest fmax point failing) |
| 2 | bad usage or bad input (missing or unreadable file, missing column or band, a field that is not a finite number, a short row, time that does not increase) |

On a non-zero exit the reason goes to stderr and nothing is printed on stdout, so a post script never picks up a figure from a failed run. ngspice writes `nan` and `inf` for a failed node, and these count as garbled fields.

## Definitions

Frequency is (n - 1)/(t_last - t_first) over the n rising crossings in the window.

For `quad` we walk the edges in the order I rise, Q rise, I fall, Q fall and back to I rise, always taking the first edge of the expected kind after the previous one. The spacing error is the largest |interval - T/4| over every interval in the window, where T is the mean period of I. Because the walk follows edge kinds, a Q of the wrong sense gives intervals near 3T/4 and a large error rather than a clean result. Duty is the time high divided by the period, summed over the whole cycles of each signal.

For `lock` each rising REF edge is paired with the nearest rising FB edge, and the error is t_fb - t_ref, so a positive error means FB lags. Each REF edge owns the span between the midpoints to its neighbouring REF edges, and a slip is a span holding other than exactly one FB edge. Spans that start before the first FB edge or end after the window are not counted. The loop is locked when there are at least N + 1 REF edges, no slips, and each of the last N errors is within ±W (defaults N = 20, W = 20 ps). `final_error_ps` is the mean of the last N errors, `max_error_ps` the largest of their magnitudes, and `settle_us` the time of the last REF edge whose error exceeded W (the first REF edge if none did). `locked = 0` is a normal result with exit 0.

For `spur` the frequency deviation df(t) = kvp·VP + kvi·VI is resampled uniformly (512 points a cycle) over N whole reference periods from `--from` (default N = 4, from the start of the file). A single-bin DFT gives its peak amplitude A at fref, and the sideband is

    spur_dbc = 20·log10(A / (2·fref))

which is the narrowband FM sideband for a modulation index of A/fref. The DC part of the tuning voltages drops out over whole periods. A deviation with no content at fref is reported as -300 dBc.

For `bands` the bands are ordered by their mid-range frequency. For each adjacent pair the step is the mean of f_upper - f_lower over the vtune points the two bands share, and the overlap is 100·(top of the lower band - bottom of the upper band)/step. `overlap_pct` is the least overlap over all pairs, and `step_pct` is the mean step as a percentage of the centre of the whole range. The gain of a band is the frequency change between its lowest and highest vtune points divided by their voltage difference. `interp` interpolates linearly between the two points that bracket the target.

`fmax` is the highest listed frequency at or below which every listed point passes.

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

`make test-measure` builds everything and runs ctest. Every case runs the built tool on a synthetic waveform in tests/cases whose answer is known in closed form, and checks the exit code and each figure against a tolerance. The case files are written by tests/cases/generate.cpp, and `make cases` rewrites them. The `cases_match_generator` test fails when the committed files and the generator disagree. The `area` cases are the exception, as they read the hand-written netlists area_pll.sp and area_bad.sp and the LEF fixture area_cells.lef, which the generator leaves alone. Their expected figures follow by hand from the formulas above.
