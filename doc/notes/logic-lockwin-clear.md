# logic: clearing the lock-window flag every cycle

## What was seen

The first plan for the lock detector sampled lockwin on every ctrl_clk edge and pulsed lockwin_clr
for one cycle after each sample. In the pfd netlist lockwin_clr reaches the flag flip-flop's
RESET_B through an inverter, so it is a level clear, and a one-cycle pulse after every sample is
a clear that never lets go. The flag would then never set, and the detector would declare lock
with any phase error.

## Cause

A pulse made by ctrl_clk flops lasts at least one cycle, so the flag can only be clear for one
cycle and live for the next. ctrl_clk also toggles on reference edges, so a clear shorter than a
cycle would start or end right where the flag sets.

## Fix

lock_detect judges the flag in slots of two cycles. lockwin_clr is high for one cycle and low for
the next, and the edge that ends the low cycle samples the flag. Lock takes 32 clean slots
(64 cycles), and loss of lock takes flagged slots that cover 4 of the last 16 cycles, which is 2
of the last 8 slots. While cp_en is low, lockwin_clr stays high and the detector is held clear.
