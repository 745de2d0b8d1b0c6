# loop: no operating point for the whole PLL

## What was seen

Once the divider and the converters reached their final form, the open-loop run of the whole PLL
stopped at tt with "Transient op failed, timestep too small", with or without initial conditions.
Earlier versions of the same deck had converged.

## Cause

Two things. The converters are self-biased inverters behind coupling capacitors, so at DC the phase
buffers and tspc16 sit at mid-rail with every device half on, and the solver found no path to a
solution. The initial condition of 0.1 V across the tank, used to start the oscillator, also fought
the AC-coupled NMOS gates of the new oscillator.

## Fix

The loop and top decks use `rshunt=1e9` (a 1 GOhm shunt on every node, which draws about 0.5 nA
from vtune_i against the 30 µA of the integral pump) and `noopiter`, which goes straight to gmin
stepping. With `rshunt=1e10` alone the operating point still failed at ss (1.14 V, 125 C) in the
first whole signoff run, and passed at tt and ff. The tank gets no kick, because the oscillator starts from
the solver's own asymmetry within about 3 ns, and the divider's latches start from one state through
initial conditions on their outputs.
