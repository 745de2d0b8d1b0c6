# flow: density markers of the flow's KLayout DRC

## What was seen

The first run of the stock flow routed clean (no router or antenna markers), but the flow's own
`make drc` with the platform's sg13g2_minimal deck counted 13 markers. Every one of them was a
global density rule, each drawn over the whole 333.6 µm block: AFil.g/g1 (Activ 35 to 55%),
M1.j/k to M5.j/k and M1Fil.h/k to M5Fil.h/k (Metal1 to Metal5 35 to 60%), TM1.c/d and TM2.c/d.

## Cause

These rules hold for the chip after its fill. The block has no Activ or metal fill of its own, and
the PLL's top level is filled as a whole, so the block alone can never meet them. Signoff's own
block DRC leaves the density rules out too unless `[decks] density` asks for them.

## Fix

flow/run.sh runs the same deck on 6_final.gds itself with `-rd densityRules=false`, and every
other rule of the deck stays in. The bench adds its markers to the router's and the antenna
check's.
