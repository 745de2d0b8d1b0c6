# pfd: lock-window flag that never set

## What was seen

In a testbench of the detector alone, the first lock-window circuit ANDed the
xor of the two flip-flop outputs with a copy delayed by two sg13g2_dlygate4sd1_1
cells, and clocked the flag flip-flop from the AND. The flag stayed low at tt,
ss and ff for every offset up to 350 ps, and rose only partly at ff for 250 ps.

## Cause

The AND output lasts only for the part of the xor pulse that outlives the
delay, so a pulse just beyond the window gives a clock of a few tens of
picoseconds. That is shorter than the flip-flop needs, so the threshold sat
some 100 ps above the chain delay.

## Fix

The flag flip-flop now samples the xor itself at the rising edge of the
delayed xor (one sg13g2_dlygate4sd1_1 and two sg13g2_inv_1), with its data
input ORed with its own output to hold the flag until lockwin_clr. In the same
testbench the flag sets for offsets above 150 to 200 ps at tt, 250 to 300 ps
at ss and 100 to 150 ps at ff, and stays low at zero offset at every corner.

## Window as measured in pfdcp

The pfdcp bench now finds the least offset that sets the flag by bisection in two-cycle runs of
the detector alone, loaded by the gates of the steering switches of both pumps, to 12.5 ps. It
printed 150 ps at tt, 212.5 ps at ss and 112.5 ps at ff (lockwin_window_ps), so the window is
about 110 to 215 ps over the corners, not a fixed 200 ps. The flag stays low in lock and is set
with the reference 400 ps ahead at every corner, and signoff holds both (rows lockwin_in_lock and
lockwin_at_400ps).
