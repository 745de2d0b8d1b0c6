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

The preset runs now last 40 ns and measure from 30 ns, and the tank route estimate lives in the
oscillator's own wire loads, so the preset deck and the whole loop see the same tank. The loop bench
prints the open-loop error of the whole PLL (`open_loop_error_pct`) so that a preset outside 0.1%
shows in every run.

## At ss and ff

In the first whole signoff run the open-loop error was -0.11% at ss and +0.20% at ff while it was
0.06% at tt. The preset runs held vtune_p at 0.6 V, but in the loop vtune_p rests at vcm, which is
half the supply (0.57 V at ss, 0.63 V at ff). With Kvp near 300 MHz/V the 30 mV difference moves
the oscillator by about 0.13%. The preset runs now hold vtune_p at half the corner's supply.

## Remaining drift

With the preset runs at 24 ns, measured from 14 ns, the second whole signoff run still showed an
open-loop error of 0.096% at tt and 0.099% at ff, just inside the 0.1% that the loop bench allows.
A 60 ns run of the preset deck at tt (band 3, vtune_i 0.480 V) read 7.20010 GHz from 14 to 24 ns,
7.20380 GHz from 27 to 40 ns and 7.20428 GHz from 50 to 60 ns, so the varactor gates were still
settling. The preset runs were lengthened to 40 ns and measure from 30 ns, where the frequency is
within 0.004% of its settled value.
