# model: calibration trimmed the wrong way at tt

## What was seen

The first `pllmodel run` on the model bench's tt file trimmed ip_code from the
untrimmed 19 (product 109% of 0.70 GHz) up to 24 (142%), and every band that
holds 32·fref came out between 6.3 and 7.4 MHz of bandwidth, over the 6.25 MHz
limit.

## Cause

The tt oscillator table has vtune_p at 0.5 and 0.7 V only, and the model held
the frequency at the ends of the grid. The calibration swing is Ical·Rp on each
side of vrest, about 0.09 V at code 16 and 0.12 V at code 24, so at the higher
codes vtune_p ran past the grid, the count difference was compressed (246
against 287 MHz/V of apparent gain), and the code search accepted a code that
was too high.

## Fix

The model now carries the edge cells of the grid on in a straight line to the
varactors' tuning range (vdd/4 to 3vdd/4) and holds the frequency beyond that.
The same tt file then trims to code 20 (116%) and gives 4.98 to 5.85 MHz and
0.68 dB of peaking. A vtune_p grid that covers the calibration swing (at least
vrest ± 0.15 V) would make the straight-line part unnecessary.

The remaining 16% comes from the table itself: Kvp at the calibration's preset
band 4 is 278 to 296 MHz/V, and at the lock band 3 it is 340 to 350 MHz/V.
Every even band of this table reads about 40 MHz/V below its odd neighbours,
which follows the direction in which the staircase steps vtune_p (it reverses
from band to band), so it is likely a settling error of the measurement rather
than of the oscillator.
