# vco: band set re-centred for the drawn divider's load

## What was seen

The first whole run with the extracted divider (`signoff run signoff/akaquadclock.toml` on
commit dfcac35, the layout of 137d227, coil 1.0 nH) lost hold_margin at ff. The vco_hold bench
printed no figure, because `pllmeas hold` found no band of the 125 °C table whose vmid frequency
lies within the search's offset (half a band step plus two counts in 180) of 32 fref = 7.332 GHz.
The highest vmid at ff and 125 °C was 7.209 GHz (band 0), just short. The same bench gave 13.8%
at tt and 12.5% at ss. The vco bench gave fmax 7.645 GHz at ff against 7.683 GHz on the
schematic with wire estimates and 7.766 GHz on the schematic before the resize.

## Cause

The extracted clock gates carry about 23 fF of wiring where the schematic estimated 5 fF, and
the clock pairs load the tank through the 490 fF coupling caps, so the tank sees roughly 15 fF
more a side and every band moves down by about 0.5 to 1.5%. The band set had been centred with
little room at the top of the target range at ff.

## Fix

The coil is not drawn, and its inductance is the design's free choice, so it was lowered to
re-centre the bands, with its series resistance scaled to keep Q at 11. Runs of vco_hold on the
layout of 137d227, `signoff sim signoff/akaquadclock.toml vco_hold --corner C --samples 0 -j 1`:

| Coil | tt | ss | ff |
|---|---|---|---|
| 1.00 nH | 13.8% | 12.5% | not measured, no band near 7.332 GHz at 125 °C |
| 0.96 nH | no figure, a stair does not settle exponentially | 14.6% | no figure, a stair does not settle exponentially |
| 0.99 nH | no figure, a stair does not settle exponentially | | 14.1% |
| 0.98 nH | 11.8% | 13.3% | 14.2% |

At 0.96 and 0.99 nH a stair of band 0 near the top of the tuning range (7.71 to 7.84 GHz) drifted
by an even 1.2 to 1.5 MHz from window to window, so its settled frequency could not be fitted and
the bench stopped. The oscillator with the new divider still moves slowly at the top of band 0,
which is above the target range, and that stair was run at different frequencies with each coil.
The slow part is not yet pinned down. 0.98 nH is used (circuits/coil.sp), and the vco bench on
the same layout then gives fmin 6.667 / 6.687 / 6.652 GHz and fmax 7.908 / 8.062 / 7.728 GHz at
tt / ss / ff.

## Stair settling after a band change

With the divider of commit 70a9e89 (faster latches for the quadrature fix) and the 0.98 nH coil,
vco_hold at ss printed no figure: the stair after the change from band 1 to band 2 at 0.3 V and
125 °C read 7.12657, 7.12556 and 7.12466 GHz in its three 2 ns windows, a ratio of 0.906 between
the last two changes against the fit's limit of 0.9 (`signoff sim ... vco_hold --corner ss` on
9c202ca). tt and ff gave 11.0% and 13.2%. The off switches of the bank charge to vdd through
0.3/1 um pull-ups, and the stair after a band change is the one that settles slowest.

A stronger pull-up (0.6/0.5 um) was tried first. It moved the failure rather than removing it:
the vco bench at ss then stopped on a stair at 88.7 ns whose frequency fell faster in each window
(6.93759, 6.93681, 6.93585 GHz), so that change was dropped. The staircase in
benches/vco_stairs.inc now gives the stair after a band change 10 ns more before its windows,
which costs about 30% more simulated time in the vco and vco_hold benches. On the same circuits
vco_hold then gives 11.2 / 12.5 / 13.5% at tt / ss / ff, and the vco bench fmin 6.665 / 6.683 /
6.649 GHz, fmax 7.899 / 8.051 / 7.720 GHz and overlap 545 / 487 / 576%.
