# model: bandwidth under its limit at ss after trim

## What was seen

`pllmodel run` on the model bench's ss file (fref 230 MHz) trimmed ip_code
from the untrimmed 19 (product 116% of 0.70 GHz) down to 15 (67%), and every
band that holds 32·fref came out at 3.17 to 3.32 MHz of bandwidth, under the
specification's 3.75 MHz. tt (5.30 to 5.48 MHz, code 20) and ff (4.18 to
4.98 MHz, code 20) were inside the limits from the same model.

## Cause

The proportional pump's table at ss is far from geometric in ip_code. At
vout = 0.6 V codes 8 to 15 give 0.73 to 0.82 mA and code 16 gives 1.27 mA, a
step of 55% at the carry into the top bit, against the 6% step of the design.
The calibration's code search is bit by bit from 16. At ss code 16 reads above
the acceptance window of the target (±3/32 at first, ±7% now), every code below
it reads under the window, and the search ends on 15.

A second, smaller part comes from the (f_target/f_cal)³ scaling. In the first
ss file the calibration ran at band 4 (7.06 GHz at vmid) and the loop locked at
band 2 (7.36 GHz), so the logic scaled the count difference up by 1.13, but
that table's Kvp at the two lock points differed by only about 2%.

## Fix

None in the model, which follows the measured tables. The switched-ratio
mirrors of cpp lose their ratio at ss, so the pump needs more headroom in the
cascade (or the code search needs a window wider than the step it meets).
The logic bench still locks at ss, because lock does not depend on the
bandwidth; the bandwidth_low row holds the figure.

## Nearest measured code in the logic

The code search now keeps the measured code whose scaled difference lies
nearest the target in counts when no code lands inside the window, and the
target's reset value follows the measured calibration fraction (127 counts).
Before the change `pllmodel run` on the ss file ended on code 15 (69.2% of
0.70 GHz, bw_min_mhz 3.17, bw_max_mhz 3.36). With it the search goes back to
code 16, which it measured first, and the same run (model) prints:

| Figure | ss before | ss now |
|---|---|---|
| ip_code | 15 | 16 |
| product_trimmed_pct | 69.2 | 107.1 |
| bw_min_mhz, bw_max_mhz | 3.17, 3.36 | 5.28, 5.60 |
| peaking_db | 0.69 | 0.50 |
| jitter_ps | 0.96 | 0.77 |

tt (code 18) and ff (code 20) trim to the same codes as before. The 55% step
of the pump stays, so at ss the product can only sit about 30% under the
target or 7% over it, and the nearest rule picks the better of the two.
