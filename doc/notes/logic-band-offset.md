# logic: band offset for the finer band steps

## What was seen

The band offset register reset to 2 counts, half of a 2.3% band step at the search's 180 counts.
The vco bench now prints band steps (band_step_pct) of 1.21% at tt, 1.51% at ss and 1.04% at ff,
so 2 counts (1.1%) were close to a whole step at tt and ff. The search could then end one band
slower than the band nearest 32·fref.

## Cause

The offset is meant to be half a band step at the target, so that the binary search keeps a set
bit only when that band is nearer the target than the next faster one. Half a step is now 0.52 to
0.75%, which is 0.9 to 1.4 counts of 180.

## Fix

The reset value is now 1 count, which is what every corner's half step rounds to.

With the reset value of 1, the band_off case of the logic bench (model, tt, offset raised to 5)
ends on band 6, one band off the search's own choice of 5 with the reset value, and locks and
holds.
