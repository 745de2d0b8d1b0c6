# vco: no hold margin with passives against the transistors

## What was seen

The vco testbench covers 7.04 to 7.36 GHz with wide overlap at all four crossings (schematic,
`make crossings`), but with passives against the transistors it prints no hold_margin_pct, so the
project's hold_margin row is not measured there.

| Crossing | Lock temperature | Other extreme | What pllmeas hold found |
|---|---|---|---|
| ss, 1.14 V, res and cap bcs | 125 C | -40 C | band 7, the slowest, sits at 7.32 GHz at vmid, so no band of the cold table lies within the search's offset of 7.04 GHz |
| ff, 1.26 V, res and cap wcs | -40 C | 125 C | band 0, the fastest, sits at 7.20 GHz at vmid, so no band of the hot table lies within the search's offset of 7.33 GHz |

The tuning itself still reaches both ends there. At ss with bcs passives and -40 C band 7 reaches
6.97 GHz at vtune_i = 0.3 V, and at ff with wcs passives and 125 C band 0 reaches 7.51 GHz at
0.9 V.

## Cause

The passives and the temperature move the whole band set in the same direction at these
crossings. At vmid the bands run from 7.32 to 7.97 GHz at ss with bcs passives and -40 C, and
from 6.70 to 7.20 GHz at ff with wcs passives and 125 C, so one end of the required range lies
outside the vmid frequencies of the bands that the band search can end on.

## Cause in the bench

The two crossings did not leave the range uncovered. They left it outside the windows that
`pllmeas hold` allows, which are the vmid frequency of each band plus or minus half a band step
and two counts in 180. Where 32 fref lies beyond the window of the slowest or the fastest band,
the binary band search still ends on that band, because no band lies further out. The bench
dropped those targets and with them the whole figure, although the end band's reach decides
whether the part holds there.

## Fix

The hold margin is now taken in `benches/vco_hold_post.sh`. It follows `pllmeas hold` band by band
and carries the window of the slowest band down to 7.04 GHz and that of the fastest band up to
7.36 GHz. The margin of the end band at those targets is read as for every other band, so a part
whose end band cannot reach the target shows a negative margin and misses the row. A gap
between two inner windows still leaves the figure unmeasured. Where the windows alone cover the
range, nothing changes, because the end bands' windows then already reach its ends. The post
script runs `pllmeas hold` beside it and fails when that measures a different margin.

`signoff sim crossings/akaquadclock.toml vco_hold --corner C -j 1` on commit f50b1ca, schematic:

| Crossing | hold_margin_pct | Cold lock | Hot lock | Worst band and target | CPU s |
|---|---|---|---|---|---|
| ss_passive_bcs | 27.52 | 29.47 | 27.52 | band 6, 7.106 GHz, locked hot | 395 |
| ff_passive_wcs | 1.52 | 5.71 | 1.52 | band 0, 7.046 GHz, locked hot | 372 |

At ss_passive_bcs the cold lock at 7.04 GHz ends on band 7, whose cold vmid frequency is 7.28 GHz,
and keeps 29.5% of its reach below vmid, so the margin there is set by the hot lock.

At ff_passive_wcs the thin margin is not at the carried end. Band 0 sits at 7.172 GHz at vmid when
hot, so the search can end on it from 7.046 GHz up, and cold it reaches down only to 7.042 GHz at
0.3 V, which leaves 1.5% of its reach below vmid. Band 0 carried up to 7.36 GHz keeps 38.7% hot
and 89.7% cold. The row is met at both crossings, but the margin at ff_passive_wcs is thin.
