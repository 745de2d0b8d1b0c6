# loop: single run too long for CI

## What was seen

The first clean-clone CI attempt ran the single-run loop bench at all three corners. The same
open-loop deck that took 62 s of CPU in the working session (tt, 53 ns, 22,204 accepted time
points) took 314 s in CI, and the closed runs advanced by about 5.5 ns a minute. At that rate the
0.6 µs closed run alone takes about an hour a corner, past the bench's 60-minute limit, and CI
was stopped before the loop finished.

## Cause

CI runs the stock ngspice 45 build, about five times slower on this deck than the build that the
working sessions use (both print the same version and give the same time points). The run time of
the loop was first timed with the faster build only.

## Fix

The `loop` bench now takes the two-run form: a behavioural settling run whose oscillator gains,
pump currents and lock point are measured at the corner, then ten reference cycles of the whole
transistor PLL started 100 ps off lock, which must give exactly one feedback edge a reference edge
and pull the error in. The single run is kept as the `loop_long` bench (`make loop-long`), outside
CI. The band search for the preset is now a binary search over three points, as in the logic, and
the integral gain is taken from the last two points of the vtune_i search, which cuts the preset
from 13 oscillator runs to about five.
