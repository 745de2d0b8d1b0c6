# model bench: oscillator table from staircases

## What was seen

The model needs the oscillator frequency on a complete grid of band, vtune_i and vtune_p. A single
run of the oscillator loaded by its divider (the preset's `vco_point`, 40 ns, read from 30 ns) costs
about 55 CPU seconds with the stock ngspice 45, so the 64 points of the grid would take an hour a
corner. We first stepped vtune_i as a staircase in one run and read each flat as a plain average,
but the frequency keeps moving for tens of nanoseconds after each step. After a step of vtune_i
from 0.6 to 0.3 V in band 4 at tt, the frequency jumped by 180 MHz in the first cycles and then
crept another 13 MHz (0.19%) with a time constant of about 6 ns. A band switch (band 1 to 2 at
vtune_i = 0.5 V) leaves a tail of 20 MHz with the same time constant, and the start-up tail is
similar.

## Cause

The tail is the slow recovery of the AC-coupled bias nodes that the tank sees. The largest is
the clock input of qdiv (490 fF into 10 kOhm, 4.9 ns), whose gate bias moves with the swing and
with it the divider's input capacitance. The gate biases of the varactors and of the NMOS pair add
shorter terms.

## Fix

`pllmeas settle` fits the cycle frequencies of a flat to f + b·exp(-t/tau) with tau given and
reports f, the frequency that the flat settles to. A flat after a vtune step is 2.5 ns long and is
fitted from 0.5 ns on. A band switch leaves a fast transient of either sign for about 1 ns on top
of the tail, and a fit that starts inside it extrapolates the wrong way (by 22 MHz in one case), so
that flat is 3.5 ns long and fitted from 1.5 ns on. The first flat is 9 ns and fitted from 5.5 ns.

The result depends on tau, and in opposite directions for a flat reached from below and from above.
Each band walks vtune_i up at one vtune_p point and down at the other, in the opposite order from
its neighbours, so a wrong tau makes Kvp zigzag from band to band. With tau = 6.5 ns at tt the even
bands read about 12% below the odd ones, with 5 ns about 12% above. The bench therefore fits every
flat with tau from 4.5 to 8.5 ns in 0.5 ns steps and keeps the tau that makes Kvp smoothest over the
bands (6 ns at tt). Changing the fit window by 0.5 ns moves a result by at most 0.03%.

The grid runs as two staircases side by side, bands 0 to 3 and 4 to 7. Each costs about 125 CPU
seconds at tt.

## Check against single runs at tt

Single `vco_point` runs against the staircase flats of the same point, with the oscillator as it
was before its 1 GHz/V redesign and tau = 6.5 ns:

| Point (band, vtune_i, vtune_p) | Single run (GHz) | Staircase (GHz) | Difference |
|---|---|---|---|
| 3, 0.3, 0.6 | 7.07896 | 7.07906 | +0.001% |
| 3, 0.7, 0.7 | 7.37950 | 7.37923 | -0.004% |
| 4, 0.5, 0.6 | 7.05060 | 7.05049 | -0.002% |
| 4, 0.9, 0.7 | 7.28286 | 7.28339 | +0.007% |

The single runs are read over 30 to 40 ns with a plain average, so they still carry a few MHz of
start-up tail themselves, and the agreement of 0.01% (0.7 MHz) bounds the error of the staircase
only to the few-MHz level. The Kvp zigzag above is the more sensitive check, and it is what sets tau.

## Other temperature

The header of a command bench fixes the corner's temperature with `.temp`. A second `.temp` line
after the header's `.include` takes effect: an rppd resistor's current moved from 454.7 µA at 27 C to
458.2 µA with `.temp -40` and 446.9 µA with `.temp 125`, and ngspice logs the analysis at the new
temperature. The bench checks that line ("Doing analysis at TEMP = -40") in the log of its run at
the other temperature and fails without it.
