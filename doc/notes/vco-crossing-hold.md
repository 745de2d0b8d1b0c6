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

## Status

Open, for the oscillator's owner. A wider band set (a ninth band or a larger step at the
ends) would give the search a band at both ends. The vco circuit is not changed here.
