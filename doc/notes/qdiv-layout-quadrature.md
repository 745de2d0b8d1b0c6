# qdiv: quadrature spacing of the drawn divider

## What was seen

On the extracted netlist of commit 137d227 the quadrature testbench at tt gave a spacing error
of 1.23 to 3.87 ps over its ten fixed-seed samples, against the row's 3 ps. Sample 8 failed with
3.87 ps, its duty cycle at 51.32 % on I and 51.07 % on Q. Without mismatch the error was 0.43 ps.
The same sample on the schematic with wire estimates had given 2.47 ps, so drawing the divider
cost the row.

## Cause

We took the sample 8 deck of the testbench and reran it in ngspice with the qdiv subcircuit
edited. ngspice hands the mismatch draws to the devices in netlist order, and `mm_ok=0` skips a
device's draws, so every later device gets a different draw. To turn the mismatch of a device
off we kept a dummy copy with all its terminals on vss just in front of it, which takes the
draws. The spacing error of sample 8 with the mismatch of one group removed:

| Mismatch removed | spacing_error_ps |
|---|---|
| none | 3.87 |
| first-stage pairs | 2.44 |
| second-stage pairs | 3.00 |
| latch pairs (track, hold, clock) | 3.08 |
| latch loads | 3.40 |
| tails | 3.75 |
| first-stage loads | 3.83 |
| first- and second-stage pairs, latch pairs and latch loads | 0.73 |

No single source dominates. The largest is the I first-stage pair, whose two halves drew
+0.6 and -8.8 mV of threshold shift (one sigma is 3.4 mV for 10 um by 0.13 um). The duty error
builds up over the chain. In the polarity of ip, the I duty cycle is 50.47 % at the latch
outputs, 51.06 % at the first-stage outputs and 51.32 % at ip. The edges are close to a sine at
3.6 GHz. The latch outputs cross at 15 mV/ps differential with 1.18 V peak to peak, the
first-stage outputs at 11 mV/ps, so 9.5 mV of offset moves each crossing by about 0.6 ps.

The extracted capacitances are not what holds the row. Adding capacitance to the lighter net of
every pair (mp, sp, ia1p, qa1p, ip, qp, mtrack, ckgn) so that each pair is balanced moved sample 8
only to 3.77 ps. Deleting every wiring capacitor of the block gave 2.70 ps.

A larger first-stage pair lowers its offset but loads the latch outputs, and fmax at ss drops at
once. More latch tail current and a slightly lower latch load steepen the latch edges and raise
fmax (see the attempts below), and that margin pays for a longer first-stage pair.

## Fix

Commit 2200ad6 changes these sizes, in circuits/qdiv.sp and in the constants of layout/qdiv.py:

| Device | Before | After |
|---|---|---|
| latch tails (xmtail, xstail) | 220 um, ng=110, 2.7 mA at tt | 320 um, ng=160, 3.7 mA at tt |
| latch loads (xmrp, xmrn, xsrp, xsrn) | 2 um by 1.27 um, 200 Ohm | 4 um by 2.54 um, 182 Ohm |
| first-stage pairs | 10 um by 0.13 um | 10 um by 0.18 um |
| second-stage pairs | 20 um by 0.18 um | 20 um by 0.13 um |
| replica input (xrepi) | 2.22 um by 0.18 um | 2.22 um by 0.13 um, to stay a copy of the second-stage half |

The wider latch loads match better and their contacts make them 182 Ohm. The shorter
second-stage pairs load the first-stage outputs less, so those edges get faster. The tails now
stack in eight rows of 20 fingers instead of six. That put the middle pair rows more than 20 um
from any tie (DRC LU.b), so a tie strip runs up the centre line between the two latches. The block is 112.8 by 102.6 um
(qdiv.area_um2 = 11576) and draws 11.1 mA at tt instead of 9.4 mA.

## Result on the extracted layout

The figures come from commit 2200ad6, extracted with `make extracted`. The quadrature rows were
run with `signoff sim signoff/akaquadclock.toml quadrature --corner tt --samples 10 -j 3` and
`--samples 0`, the divider rows with `signoff run signoff/qdiv.toml -j 3`, which ended SIGNOFF
PASS (DRC clean, LVS matched, qdiv_fmax met at every corner).

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| spacing_error_ps | 0.55 | 0.69 | 0.70 | 0.54 | 0.34 | 1.30 | 1.06 | 0.79 | 1.04 | 0.78 |
| duty_i_pct | 49.97 | 49.68 | 49.85 | 50.07 | 49.89 | 50.10 | 49.97 | 50.23 | 49.79 | 50.33 |
| duty_q_pct | 50.14 | 50.09 | 50.20 | 49.85 | 49.92 | 49.45 | 49.38 | 50.07 | 50.22 | 49.80 |

Without mismatch the spacing error is 0.33 ps, with 50.07 % and 49.93 % of duty cycle.

| Corner | fmax_ghz | span_low_ghz | iqdiv_ma |
|---|---|---|---|
| tt | 9.99 | 4.75 | 11.11 |
| ss | 8.49 | 4.50 | 8.62 |
| ff | 10.79 | 5.50 | 13.70 |

At ss the divider now passes at 8.5 GHz and fails at 8.6 GHz, four grid steps above the row.

Note that the new extraction lists the devices in another order, so the ten samples hand their
draws to other devices than before and are not the same ten dice. Two more checks therefore
back the fix. The chosen sizes (all but the replica input), written into the old extracted netlist
so that every device kept its old draws, gave 0.82 to 2.83 ps over the ten samples (2.83 ps in sample 8). We also reran
the sample deck in ngspice with `.option seed` set to 11 to 20. Over those ten seeds the old
layout gave 0.39 to 3.07 ps and the new one 0.40 to 1.82 ps, its duty cycles lying between
49.20 and 50.75 %.

The power row of the PLL and the other PLL testbenches were not run again for this change.

## Attempts

Each row is sample 8 of commit 137d227, rerun in ngspice with the sizes edited into its extracted
netlist (parasitics unchanged), and the divider deck at ss with the same edit. The ss fmax is the
last passing grid point.

| Change | spacing_error_ps, sample 8 | fmax at ss (GHz) |
|---|---|---|
| none | 3.87 | 8.2 |
| first-stage pairs 0.18 um long | 3.58 | 8.0 |
| first-stage pairs 16 um wide | 3.65 | 7.8 |
| first-stage pairs 16 um by 0.18 um | 3.40 | 7.6 |
| first-stage loads 320 Ohm with 50 tail fingers | 3.22 | 8.1 |
| second-stage pairs 30 um wide | 4.07 | |
| second-stage pairs 0.25 um long | 3.95 | |
| second-stage pairs 0.13 um long | 3.78 | 8.2 |
| latch loads 220 Ohm | 3.75 | 7.9 |
| latch tails 125 fingers | 3.64 | 8.3 |
| latch tails 140 fingers | 3.51 | 8.3 |
| latch tails 140 fingers, first-stage pairs 0.18 um long | 3.24 | 8.2 |
| latch tails 160 fingers, first-stage pairs 0.18 um, second-stage pairs 0.13 um | 3.10 | 8.1 |
| the same with latch loads 4 um by 2.81 um (200 Ohm) | 2.84 | 8.0 |
| the same with latch loads 4 um by 2.54 um (182 Ohm), chosen | 2.83 | 8.5 |

The first drawing of the chosen sizes failed DRC on LU.b at four points in the middle of the
latch pair rows, and the centre tie strip cleared it.
