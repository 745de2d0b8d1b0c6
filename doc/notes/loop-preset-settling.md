# loop: preset frequency off by 0.29% in the whole loop

## What was seen

The first transistor loop run at tt started from band 4 and a vtune_i found on the oscillator loaded
by its divider, with 8 ns runs measured from 4 ns. The open-loop run of the whole PLL then ran 0.29%
fast, well outside the 0.1% that the loop bench allows. The loop did not slip, but vtune_i had to
slew by about 35 mV through the integral pump, and after 0.6 µs the feedback edge still led the
reference by 32 ps, so `locked` was 0 with a 20 ps window.

## Cause

The varactor gates are AC-coupled and biased through resistors, and their mean voltage drops as the
swing grows, then creeps back with a time constant of roughly 12 ns. An 8 ns preset run read the
frequency before that had settled. A 6 fF route estimate on each tank node, present in the top level
but not in the preset deck, added about 0.1% more.

## Fix

The preset runs now last 24 ns and measure from 14 ns, and the tank route estimate lives in the
oscillator's own wire loads, so the preset deck and the whole loop see the same tank. The loop bench
prints the open-loop error of the whole PLL (`open_loop_error_pct`) so that a preset outside 0.1%
shows in every run.
