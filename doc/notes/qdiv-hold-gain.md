# qdiv: latches that did not hold

## What was seen

The first cut of qdiv had 333 Ohm loads, a 6 um hold pair and an 8 um track pair, all at minimum length. In raw ngspice runs at tt and 1.14 V, with a 4 to 8 GHz sine of 0.15 to 0.6 V a side, both latches decayed from a set state to the balanced point within one clock phase, so the divider never toggled.

## Cause

The kit's lv NMOS at l = 0.13 um has a high threshold from its halo implant, and at 0.5 mA a 6 um device gives only 2.9 mS. With 333 Ohm the hold loop gain was 0.97, below the 1 that a latch needs. The tail mirrors also delivered about 0.85 mA instead of 1.2 mA, because their drains sit at 0.15 V against 0.48 V on the diode.

## Fix

The loads went to 425 Ohm (0.5 V at 1.2 mA), the hold pair to 16 um and the track pair to 8 um, which gives a hold gain near 2 and keeps the track pair weaker than the hold pair. The mirrors use l = 0.5 um and a ratio of 28, so the tails carry about 1.2 mA at tt. The clock common mode went from 0.72 to 0.79 of vdd to give the tails more drain voltage.

## Margin on the tail current

The divider has little room below its design current. With both latch tails at half their width
(w=56u), the divider bench found no frequency from 4 to 12 GHz at tt, ss or ff at which I and Q ran
at half the input, because the hold pair's loop gain falls near one. The bias block moves its
output by +16% at ss and -4% at ff, which stays clear of this, but a bias at the cold slow crossing
(31.5 µA) would not. That case belongs to the crossing runs before the corners are closed.
