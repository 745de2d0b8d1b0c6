# Loop and top benches: decks and CPU time

The loop bench and the top bench have not been converted to deck files yet, and their CPU time is
unchanged. This note keeps the measurements made toward that change, so that the next attempt can
start from them.

## Where the loop bench spends its time

Figures from the clean-clone CI run of commit 0cd6947 (run folders of the loop bench at tt, ss and ff,
schematic with the extracted divider). The times are ngspice's own analysis times, which are
elapsed seconds on a loaded machine.

| Run | tt | ss | ff | Transient timepoints at tt | Iterations at tt |
|---|---|---|---|---|---|
| model measurements | 172 s | 150 s | 154 s | | |
| settling run | 309 s | 314 s | 322 s | 34,222 | 128,002 |
| transistor step run | 1047 s | 1009 s | 981 s | 94,930 | 317,118 |

The step run lasts 49 reference cycles, of which 35.5 are closed. Its closed part alone takes about
740 s at tt, so cutting the open part to a few cycles brings the run to about 800 s and no lower.
The largest model difference falls at cycles 27 to 31 of the closed part, which is where the
transistors' drift after the alignment is largest, so the closed part cannot be cut without
weakening the model_agreement row.

## The settling run and the lock detector's bridge

We ran the settling deck of the tt corner for 100 ns and 300 ns with parts of the lock detector
removed. The adc_bridge that feeds ctrl_clk and lockwin to the detector doubles the timepoints on
its own, and d_cosim and the feedback of lockwin_clr add almost nothing.

| Variant, 100 ns at tt | CPU s | Timepoints | Iterations |
|---|---|---|---|
| as in the bench (adc_bridge, d_cosim, dac_bridge) | 42.5 | 4627 | 17,418 |
| d_cosim kept, lockwin_clr from a kit buffer on ctrl_clk | 48.8 | 4633 | 17,396 |
| adc_bridge alone, lockwin_clr from a kit buffer | 43.9 | 4566 | 17,202 |
| no bridge and no detector, lockwin_clr from a kit buffer | 24.8 | 2086 | 9,913 |

Note that the extra timepoints are not waste. Without the bridge the steps after each reference
edge grow to 35 to 60 ps, and the refo edge lands 18 ps later than with the bridge, while the
reference source is identical. The settled phase error that the bench reports (24 ps at tt) would
move by that much, so the bridge must not simply be dropped. Any cheaper settling run should first
be shown to hold the refo and fb edges within a picosecond of the present deck.
