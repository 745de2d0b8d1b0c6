# vco: no band figures with 32 fref beyond the fastest band's middle

## What was seen

At ff, 125 C and 1.26 V (ff_hot_high, fref 230 MHz) both the vco and the vco_hold testbenches
stopped in their post scripts with "7.36e+09 Hz lies outside the middles of the bands", so no
coverage, overlap, pushing or hold figure was printed and every row of the two benches was
unmeasured (schematic, `signoff sim crossings/akaquadclock.toml vco vco_hold --corner
ff_hot_high -j 1` on commit df5615b, 614 CPU seconds). The bands cover 6.594 to 7.574 GHz there.

## Cause

The post scripts asked `pllmeas bands` for the band step at 32 fref, and pllmeas takes it from
the two bands whose middles hold the target. Band 0, the fastest, runs from 7.067 to 7.574 GHz,
so its middle is 7.321 GHz, under 7.36 GHz. The step is needed only by the hold's search window,
but the failed call took the coverage figures down with it.

## Fix

`corner_bands` in `benches/vco_lib.sh` now prints the band figures without a target and takes
the step apart. Where 32 fref lies between two middles it still asks pllmeas for it. Beyond the
middle of an end band, while that band's tuning still reaches 32 fref, the search ends on the
end band, so the step to its one neighbour is taken (from `pllmeas bands` on the two bands
alone, scaled to 32 fref). Outside the tuning the bench fails.

At ff_hot_high the step between bands 0 and 1 at 7.36 GHz is 1.054%. The post script on the
run above then prints fmin_ghz 6.594, fmax_ghz 7.574, overlap_pct 467, target band 0,
pushing_mhz_per_v -1330, ivco_ma 3.61 and a least swing of 2.18 Vpp (vco), and a hold margin of
12.45% (vco_hold, band 6 locked cold at 7.048 GHz).

The whole run on commit f50b1ca (`signoff sim crossings/akaquadclock.toml vco vco_hold --corner
ff_hot_high -j 1`, 685 CPU seconds) prints the same figures. Its rows vco_fmin, vco_fmax,
vco_overlap and hold_margin are met there, and supply_pushing and vco_pushing are missed at
-1330 MHz/V, which is the oscillator's supply pushing. At tt the post scripts of commit df5615b
and of this one print the same figures on the same run (`signoff sim signoff/akaquadclock.toml vco
vco_hold --corner tt -j 1`, 754 CPU seconds for the two benches), because 32 fref lies between two
middles there and the search windows cover the range.
