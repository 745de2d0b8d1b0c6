# vco: integral reach lost as the die warms after a cold lock

## What was seen

The first-cut oscillator reached only -1.8% and +2.2% from vmid at ss. The band search leaves up
to half a band step (1.3% at ss) plus two counts in 180 (1.1%), and the oscillator drifts by
-0.9% to -1.9% from -40 to 125 C, so a part that locks cold near the edge of a band runs out of
vtune_i as it warms (akaquadclock design review, finding 11). No row looked at a second
temperature, so nothing failed.

The `vco` bench now prints `hold_margin_pct` and the `hold_margin` row holds it at 0 or more at
every corner. The figure is defined in `benches/vco_post.sh` and computed by `pllmeas hold`.

## Cause

A larger Kvi alone does not buy the reach back. The C-V step of the inversion-mode varactor moves
with its threshold, so the drift over temperature grows with Kvi. With 48 cells a side (Kvi near
1.1 GHz/V) band 3 at tt drops by 2.3% at vmid from -40 to 125 C, against about 1.5% for the first
cut. The limiting case is a lock in the cold with the band's vmid frequency just under the
target. As the die warms, the band falls and 32 fref has to be reached near vtune_i = 0.9 V,
where the hot C-V curve flattens. The other direction (lock hot, cool down) keeps 10 to 20% of
its reach at every corner.

## Fix

The main varactor went from 28 to 48 cells a side, its coupling capacitors from 1.5 to 2.0 pF,
and the 34 fF fixed tank capacitor was removed to make room. The bank's unit went from 56 to
30 fF a side, with its switches scaled to keep their Q, which cuts the band step to 1.0 to 1.5%
and with it the search's half-step offset. The varactor gate bias went from 1.0 to 1.16 V, which
moves the C-V step up, so the hot curve keeps more reach above vmid.

## Attempts

Raw ngspice staircases of one or two bands (schematic, estimated wire loads, stairs read as in the
`vco` bench), then the whole bench. f(0.3 V), f(vmid) and f(0.9 V) are given in GHz.

| Attempt | Change | Printed |
|---|---|---|
| 1 | 48 cells, 2.5 pF coupling, fixed capacitor removed, bias 1.0 V | tt band 3: 6.776, 7.117, 7.372 (reach -4.8% and +3.6%), stairs settle with a time constant near 12 ns |
| 2 | 2.0 pF coupling, bank unit 42 fF, bias 1.04 V | tt band 3: 6.943, 7.282, 7.558 (-4.6% and +3.8%), step 1.8% |
| 3 | bias 1.125 V (commit f084581) | tt band 3: 6.887, 7.193, 7.507 (-4.3% and +4.4%). ss band 3 at -40 C: 6.975, 7.415, 7.712, at 125 C: 6.917, 7.210, 7.549, so a cold lock reaches only 1.0181 times the cold vmid frequency once hot, against the 1.0199 that the search needs |
| 4 | bias 1.08 and 1.04 V | the same ratio at ss falls to 1.0139 and 1.0081 |
| 5 | bank unit 30 fF, bias 1.16 V (commit edf18ea) | ss bands 3 and 4: ratio 1.024, step 1.5%. Whole bench: `hold_margin_pct` 9.0 at tt, 9.3 at ss, 8.4 at ff |

The margin at ss and ff is thin. It is limited by a cold lock in the low bands (band 7 at ss,
band 6 at ff), and the two-count error of the search is almost half of what it must cover. A
varactor bias that falls with temperature would take out most of the drift. It was not tried,
because the bias sits within 0.1 V of the supply at ss and a tracking source needs headroom there.
