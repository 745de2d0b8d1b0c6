# qdiv: the toggle loop stays balanced in a noiseless run

## What was seen

Every first run of the divider and quadrature testbenches at tt showed ip and in equal to 1e-12 V over the whole run, whatever the clock amplitude.

## Cause

The two latches are exactly symmetric in the schematic and ngspice adds no noise in a transient, so the balanced point is a valid solution that the simulator never leaves. A real divider leaves it on the first noise kick.

## Fix

Both testbenches set one valid state on the latch outputs with `.ic` (mp and sp at vdd, mn and sn 0.4 V below). The mismatch runs would break the symmetry on their own, but the corner runs need the kick. The nets are named in the schematic, so an extracted netlist must keep the labels mp, mn, sp and sn.
