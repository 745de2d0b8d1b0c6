# logic bench: band cases that stopped testing what they claim

## What was seen

With the parameter files regenerated for the oscillator's 1.5% band steps, two
cases of the logic bench failed at tt. band_off raised the band offset by one
band step (2 counts) and the search still ended on its own choice, band 5.
band_unholdable forced the manual band three bands off (band 2), and the loop
locked there, so cal_fail never came.

## Cause

Both cases were sized for the 2.3% steps of the first-cut budget. At 1.2 to
1.5% a step is about 2 counts of 180, which the count error can eat, and three
steps are inside the integral pump's reach, so neither case reached the state
that it is meant to check. The logic did what it should in both runs.

## Fix

band_off now raises the offset by a step and a half, and band_unholdable forces
the band farthest from the search's choice whose table never meets 32·fref
anywhere in its vtune_i range. With the same files both end as intended: the
search lands on band 6 instead of 5 and locks, and band 0 ends in cal_fail with
the lock cause after two waits of 450 ctrl_clk cycles.

Note that the logic's reset band offset of 2 counts was chosen as half of a
2.3% step. With 1.2 to 1.5% steps it is close to a whole step, so the search
can end one band slower than the nearest one. The reset value is now 1 count,
half of the present steps (see logic-band-offset.md).
