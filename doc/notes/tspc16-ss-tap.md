# tspc16: no division at the slow corner

## What was seen

In the divider testbench (four phase buffers from 50 Ohm pulse sources, tspc16 on the four taps, fb loaded by a detector flip-flop and presc4), tspc16 divided from 0.5 to 4.8 GHz at tt but stopped at 3.6 GHz at ss (1.14 V, 125 C). The phase-0 tap swung only 0.07 to 0.86 V, the first stage output reached 0.68 V, and the second stage never switched.

## Cause

The tap inverter of phasebuf (1.0/1.6 um) was too weak for the first TSPC stage clock gates plus 8 fF of wire at ss. With the clock high level 0.3 V short of the rail, the clock NMOS devices of stage 1 did not evaluate within half a period.

## Fix

The tap inverter was doubled to 2.0/3.2 um (two fingers each). The divider then worked up to 3.9 GHz at ss, which left no margin over the 3.9 GHz requirement, so the first stage was also strengthened (data devices 1.6 um PMOS and 1.0 um NMOS, evaluation stack 1.6 um, output pull-up 2.0 um). With both changes it divides up to 4.3 GHz at ss. Above that the phase buffer itself no longer swings rail to rail, so a faster first stage would not help.
