# flow: lockwin left unconstrained

## What was seen

The first timing of the routed block at the slow corner warned of one unconstrained endpoint,
detector.lockwin_sync1/D, and of lockwin and rst_n without an input delay. The SDC had bounded
both ports with `set_max_delay 4.0 -ignore_clock_latency -from` and no input delay.

## Cause

OpenSTA starts no clocked path at an input port without an input delay. The rst_n paths still
showed, because they end on reset pins, but the lockwin path to the synchroniser's D pin was
never timed, so its bound was not applied either.

## Fix

The SDC gives lockwin and rst_n an input delay of 0 against clk. The max delay then replaces the
setup check on those paths, and their hold check stays removed by the false path.
