# model: CPU time in CI

## What was seen

The model bench took 293 to 318 CPU seconds a corner in the clean-clone CI run, and the same
measurements at the head of the loop bench took another 290 to 308 seconds at each of its
corners. The oscillator grid (two staircases of 32 flats) was 165 to 177 seconds of each, the
divider run 27 to 30, the pump sweeps 26 to 43 and the noise records 46 to 50.

## What changed

| Change | Where | Saving |
|---|---|---|
| Noise records only at ss, where the jitter rows hold, or with MODEL_NOISE=1 (make model-params sets it) | model bench at tt and ff | 46 to 50 s |
| `.save` of the tank nodes in the staircase decks | both | about 10% of those decks |
| Oscillator grid of the loop at the two vtune_i points around vmid (32 flats, 99 ns in place of 179 ns) | loop | about 80 s |
| No noise records and no model run with eight seeds in the loop, whose code is that of the first seed | loop | about 60 s |

The saving of `.save` comes from two pairs of 30 ns staircase runs started together (58.3 and
52.7, 52.7 and 48.0 CPU seconds), with the same output to the last digit. In the divider deck the
same line gave the same output but took 4 to 8 s longer in two pairs, so that deck keeps every
vector. The figures of the model bench are unchanged to the last printed digit at every corner
(`signoff sim signoff/akaquadclock.toml model --corner tt`, `ss` and `ff`, schematic), jitter at
ss included. With the seven missing fingers of Ci planted, the model bench at tt still misses
peaking (2.13 dB) and bandwidth_high (6.29 MHz). At tt the jitter rows now read "not measured" under `--corner tt`, which
overrides their corner, while `signoff run` reads them at ss only.

The loop's grid is enough because the model's band search and trim hold vtune_i at vmid, and
the preset band's lock point is within half a band step of it (0.5 to 0.7 V at every corner).
The settling run and `pllmodel step` read only the preset band's cell around its lock point.

## CPU per corner

Old figures are from the clean-clone CI run. New ones were taken with six to eight other
simulations on the machine's eight cores, which stretched the same decks by 1.2 to 2 times (the
unchanged pump sweeps took 38 to 70 s against 35 to 43 in CI), so the estimate from the CI stage
times is given as well. The new model bench at ff was run with the divider's `.save` line, which
changes no figure.

| Part | Corner | Old (CI) | New, measured under load | New, estimated from CI stages |
|---|---|---|---|---|
| model bench | tt | 318 s | 482 s | 256 s |
| model bench | ss | 312 s | 536 s | 297 s |
| model bench | ff | 293 s | 382 s | 230 s |
| loop, model part | tt | 300 s | 201 s | 155 s |
| loop, model part | ss | 290 s | 186 s | 148 s |
| loop, model part | ff | 308 s | 233 s | 162 s |

## Figures of the loop's model part

Loop block alone (schematic), old from the CI run's loop folder, new from the block run through
the loop bench's own functions in a scratch folder.

| Figure | tt old | tt new | ss old | ss new | ff old | ff new |
|---|---|---|---|---|---|---|
| preset_band | 4 | 4 | 3 | 3 | 5 | 5 |
| preset_vtune_i (V) | 0.611603 | 0.611599 | 0.577475 | 0.577337 | 0.637662 | 0.637786 |
| preset_ip_code | 18 | 18 | 16 | 16 | 20 | 20 |
| div_delay (ps) | 567.480 | 567.483 | 616.733 | 616.719 | 336.848 | 336.854 |
| model_error_pct against the CI transistor run | 1.82 | 2.10 | 19.64 | 19.63 | 9.05 | 8.93 |

The oscillator records of the grid points that both tables have agree within 1.6 MHz (0.02%),
which is the staircase's own spread with another order of flats. The Kvp at the preset moves by
up to 1.4% with it, and this moves the model's zero crossing of the step by one cycle at tt and
ff (the transistor run at tt is then 33 cycles long instead of 34).

At ff the model's band search for the first seed now ends on band 4 instead of 5. Band 5 is
only 8 MHz under 32·fref at vmid there, so the search sits on the edge of a count. The trim
gives code 20 on either band, and the loop takes its band from the preset, which is still 5.

## Not done

The model bench stays above its 120 s target. Two thirds of it is the oscillator grid, whose
time step sets the frequency (trapezoidal warping is about 0.1% at 2.5 ps) and whose 64 flats
all feed the bandwidth of some band. The pump sweeps need gmin stepping at every code. A sweep
with the code inside (binary or Gray order), itl2 from 8 to 400, rshunt, source stepping and 32
copies of the pumps in one deck all took as long or longer (45 to 185 CPU seconds against 39).

## A stray alter in the pump deck

`signoff sim signoff/akaquadclock.toml model --corner ff` at commit a1c97ab failed in
model_pumps.sp with "Error: no such device or model name ven". The pump deck altered a source
`ven` before the calibration sweeps, but the deck has no such source (cpp and cpi have no enable
pin), so the alter never did anything. ngspice writes the message to the same log as the sweep's
progress lines, and `run_deck` fails on a line that begins with "error". At tt and ss the message
landed behind a "Reference value" line and passed, at ff it began a line of its own, so the model
bench and the model part of the loop bench could fail at random.

The cause in the check was `run_deck` itself, which looked for errors only at the start of a
line. It now fails on "error:" anywhere in a line as well. No log of a whole clean-clone run at
commit f9b0014 matches that pattern, so no bench that passed before fails on it now.

The line is gone. The deck is otherwise the same, so the model bench at tt wrote a model.params
identical to the byte and printed the same figures as before. At ff it now runs through (bw_min
4.4587 MHz, bw_max 5.3550 MHz, peaking 0.7662 dB, lock time 7.1455 us, schematic).

## Pump sweeps

Each of the four pump sweeps takes about 9,100 Newton iterations for its 352 points (tt, 5.1 s
of 18 s). A single code swept over vtune_p takes about 30 iterations a point, gmin stepping at
its start included, while 32 steps of the code alone at a fixed vtune_p take about 150 each. The
code steps, where up to five bit sources jump at once, cost about half of each sweep. Nothing
was changed, because a different path to each point would move the table's last digits that the
loop bench's parameter file carries.

## CPU per corner

User and system time of ngspice at a load average of 3 to 5 (schematic):

| Deck | tt (a1c97ab) | ss (a1c97ab) | ff (this change) |
|---|---|---|---|
| filter | 1.3 | 2.4 | 2.0 |
| pumps | 18.1 | 18.2 | 22.9 |
| detector | 3.8 | 4.9 | 4.3 |
| oscillator grid, two decks | 106.4 | 114.4 | 104.4 |
| divider | 16.7 | 17.8 | 15.4 |
| noise records | | 32.8 | |
| whole `signoff sim` | 155.1 | 203.5 | 157.5 |

The bench runs six times in CI (three corners, and again under filter_ci_fingers), about
1,030 s here or 29 CPU-minutes at the CI run's rate, two thirds of it in the oscillator grid.
