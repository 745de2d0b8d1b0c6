# cml2cmos: operating point with mid-rail outputs

## What was seen

With the self-biased converter, the quadrature testbench at tt failed with "Transient op failed, timestep too small". The trouble node was first xbias.nb in the bias block and, in mismatch sample 10, tap0 of the phase buffer.

## Cause

At DC each converter output sits at the inverter trip point, so the phase buffers and the TSPC divider behind them are all parked at mid-rail with high gain. Gmin and source stepping then fail to find the operating point, although it exists.

## Fix

The divider and quadrature testbenches set `rshunt=1e10` in `.options`. A 10 GOhm shunt on every node draws at most 0.12 nA and leaves every figure unchanged at the ps level, and all ten mismatch samples and the three corners then converge. Any deck that loads cml2cmos with phase buffers (top, loop) may need the same option.
