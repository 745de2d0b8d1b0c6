# phasebuf: slow taper at the slow corner

## What was seen

In the phase buffer testbench (3.6 GHz pulse source with 40 ps edges through 50 Ohm, 100 fF cap_cmim sampler, TSPC clock load on the tap), the first chain (stages of 0.6/1.0, 1.6/2.6, 4/6.4 and 10/16 um, NMOS/PMOS) worked at tt but not at ss (1.14 V, 125 C). Its output swung only 0.06 to 1.09 V and the second stage never reached either rail. Scaling every stage by 1.3 restored the swing but left a 57.6% duty cycle at ss, and trimming the PMOS of stages 2 and 4 to balance it at tt made ss worse (35.6%).

## Cause

The first two stages had a fanout of about four with wire, so at ss each stage took 50 to 60 ps and its edges were about 100 ps long. At 3.6 GHz the half period is 139 ps, so every stage started switching again before its input had settled, and the small rise/fall imbalance grew along the chain.

## Fix

The chain was retapered to a fanout of about 2.5 per stage (1.2/2, 3.2/5, 8/12 and 16/22 um). At ss the output now swings rail to rail with 47 ps edges and a duty cycle of 51%. The price is power, 1.6 mW at tt against the 1.2 mW of the first-cut budget.
