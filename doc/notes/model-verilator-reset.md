# model: registers at zero after reset in the Verilated logic

## What was seen

The first start-ups of the loop model read 0 from every register of the
Verilated pll_logic while rst_n was held low, so the untrimmed code came out as
0 instead of the manual code's reset value of 19, and the band offset that the
band_off case added to was 0 instead of 2.

## Cause

Verilator starts every flop at 0. The registers reset on the falling edge of
the synchronised reset, and that signal already starts at 0, so no edge ever
comes while rst_n is low. Real flops reset on the level, so the logic itself is
right, and the Icarus reset test (which starts from X) covers that side.

## Fix

The model's wrapper gives the logic four clocks with rst_n high and then pulls
rst_n low, so the synchroniser sees a falling edge before the run starts. The
registers then read their reset values while reset is held.
