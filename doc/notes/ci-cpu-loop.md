# loop: CPU of the settling and transistor runs

## What changed

The transistor step run now ends two cycles past the model's zero crossing, within 28 to 32
reference cycles after the step, where it used to run eight cycles past it within 30 to 44. The
run is otherwise the same deck, so up to its new end it gives the same time points and edges. At
ss the model does not cross zero within 60 cycles, so the run takes the upper bound. The
transistors cross zero at cycle 22 (tt), 27 (ss) and 14 (ff), and the largest model difference
falls at cycle 9, 4 and 26, so every figure stays inside the shorter run.

The settling run is unchanged.

## CPU per corner

Old figures are from the clean-clone CI run, new ones from `signoff sim signoff/akaquadclock.toml
loop --corner X --samples 0 -j 1` (schematic). The new runs shared the machine with about eight
other simulations and took 1.34 times the CPU per Newton iteration of the CI run, so the table
also gives the new CPU at the CI run's rate (iterations times the CI run's CPU per iteration).

| Corner | Transistor run, old | Transistor run, new (measured, at CI rate) | Iterations, old / new | Settling run (unchanged) |
|---|---|---|---|---|
| tt | 1398 s, 187.6 ns | 1604 s, 1201 s, 160.9 ns | 275,814 / 236,850 | 447 s |
| ss | 1594 s, 227.0 ns | 1598 s, 1229 s, 174.8 ns | 310,117 / 239,092 | 425 s |
| ff | 1241 s, 173.6 ns | not run, about 1176 s, 164.5 ns | 239,364 / - | 445 s |

The settling run plus the transistor run comes to about 1650 s at tt and ss and 1620 s at ff,
against 1845, 2019 and 1686 s before. That is short of the 1100 s aimed at.

## Figures

The new runs at tt and ss printed every figure of the old ones except the edge counts and CPU.
The feedback edges of the new transistor runs equal those of the CI runs over their common
window, and the trajectories are identical line for line.

| Figure | tt old / new | ss old / new |
|---|---|---|
| locked | 1 / 1 | 1 / 1 |
| model_error_pct, at cycle | 1.81963%, 9 / 1.81963%, 9 | 19.6446%, 4 / 19.6446%, 4 |
| reference and feedback edges after cp_en | 37, 37 / 31, 31 | 48, 48 / 36, 36 |
| error before the step, first peak | +4.858, -93.362 ps / same | +17.031, -74.974 ps / same |
| zero crossing, settled cycle | 22, 8 / same | 27, 4 / same |
| flags after settling, flag at end | 0, 0 / same | 0, 0 / same |

At ff the CI run's trajectory cut to 28 cycles gives the same figures (model_error_pct 9.0458% at
cycle 26, zero crossing 14, settled at 6, no flags). Cut to 24 cycles it would give 8.975% at
cycle 22, which is why the lower bound is 28.

## Ideas that were not kept

A larger maximum step does not pay. The tt step deck run to 45 ns with a maximum step of 4 ps and
of 5.5 ps took 19,729 and 19,713 time points, the same 438 points a nanosecond as the 2.75 ps run,
because the truncation error sets the step. The feedback edges also moved, by +1.9 ps at the first
edge up to +15.0 ps at 42.6 ns with 4 ps, and +4.9 to +34.7 ps with 5.5 ps, far beyond 0.3 ps.

A shorter open part before the alignment would line up on an oscillator that is still settling.
In the CI run at tt the feedback period over the first open cycles was 4.4644, 4.4540 and 4.4472
ns against a reference of 4.4444 ns, as the varactor gate bias creeps back.

The settling run declares lock 138.5 (tt), 130.5 (ss) and 142.5 (ff) cycles after cp_en, and
the lock must be held over the last 20 of its 170 cycles. At ff that leaves 7.5 cycles, about
20 s, so the run was left as it is.
