# qdiv layout

The quadrature divider of circuits/qdiv.sp is drawn by one KLayout script, layout/qdiv.py. It
places the kit's PCells (sg13_lv_nmos as `nmos`, `rppd`, `cmim` and `ptap1`) and draws every wire
and via itself. `make layout` writes build/gds/qdiv.gds with the top cell `qdiv`, and
signoff/qdiv.toml signs the block off alone (DRC, LVS, extraction and the divider bench on the
extracted netlist).

![qdiv layout](../plots/qdiv_layout.png)

The picture is drawn by `make plot-layout` from layout/qdiv.py.

## Floorplan

The block is two mirror-image halves about a vertical centre line. From the left edge to the
centre the left half holds the I output amplifier (second stage), the I first stage and the
master latch. The right half holds the Q amplifiers and the slave latch in the same places. Every
stage is a column with its tail at the bottom, its pair rows over the tail and its two loads under
the vdd rail. The latch column has, from the bottom, the tail rows, the clock pair, the hold pair
and the track pair. The bias diode sits in the gap between the latches, next to the tails.

Above the vdd rail are the two 18 um coupling caps with their 19 um bias resistors, the ckbias
decoupling cap in the middle, the upper divider resistor on the left and the 36.3 um lower one
lying across the top.

Inside a row each unit is one `nmos` PCell. Its drains run on Metal2 buses over the active, its
source on a third bus between them, and its gates on Metal2 buses above the row, joined to the
fingers by a poly bar with contacts. Metal3 trunks run vertically and tap the buses of their net.
Metal4 lines join the columns, in a channel that runs from the top of the rows up over the loads
(latch outputs and first-stage outputs) and over the vdd rail (ckgp, ckgn, and a vss line for the
decoupling cap).
Metal5 and TopMetal1 are left to the MIM caps.

A bus ends at its last via or trunk, to keep the coupling between parallel buses low (see the
extraction failure below).

## Matching

Each pair is split into units and interleaved, ABBA for two or four units a side and ABBAAB for
three, so both halves of a pair share one centroid in the row (ABBAAB is off by a third of a
unit). The units are: track pairs 2 units of 2 fingers a side, hold pairs 4 of 2, clock pairs 3 of
4, first-stage pairs 2 of 1 and output pairs 3 of 2.

The Q half is the I half mirrored, so every wire of the Q path has the length of its I twin. The
cross-coupling is mirrored too: the line that takes mp and mn to the slave's track pair is the
mirror of the line that takes sp and sn to the master's. The loads of a pair stand side by side
0.8 um apart, and a stage's pair row is pushed towards the column that drives its gates.

## Supplies and substrate ties

vdd and vss are 4 um rails on Metal1 and Metal2, joined by Via1 arrays. The block draws 7.6 mA at
tt. Every tail reaches the vss rail and its pair through two or three 0.8 um Metal3 trunks, with
two Via2 cuts at each bus. A ring of `ptap1` strips under Metal1 and Metal2 surrounds the block
and is vss, and one more strip crosses the block between the rows and the loads, so every nmos is
within the kit's 20 um of a tie (LU.b).

## Ports

| Port | Layer | Place |
|---|---|---|
| ckp, ckn | TopMetal1 | top plates of the coupling caps |
| ip, in, qp, qn | Metal3 | output trunks of the second stages |
| ib | Metal4 | bias line under the tails |
| vdd | Metal2 | rail over the loads |
| vss | Metal2 | rail at the bottom |

## Area and capacitance

The block is 108.7 by 72.2 um (qdiv.area_um2 = 7855). The figures below come from
`signoff run signoff/qdiv.toml -j 2` on commit 5c62dbe, from the extracted layout
(build/signoff/qdiv/netlists/qdiv.spice, which `signoff extract signoff/qdiv.toml qdiv` also
writes to build/extracted/qdiv.spice). The wiring capacitance of the block is
qdiv.wiring_fF = 546.7 fF. A net's figure is the sum of every extracted capacitor on it, to vss
and to other nets, and the estimate is the wire load assumed for the schematic.

| Nets | Extracted (fF) | Estimate (fF) |
|---|---|---|
| mp, mn (master outputs) | 16.9, 18.0 | 15 |
| sp, sn (slave outputs) | 17.6, 19.2 | 15 |
| mtail, stail (latch tails) | 29.5, 29.5 | 5 |
| ia1tail, ia2tail (I tails) | 22.7, 33.0 | 5 |
| ckgp, ckgn (clock gates) | 25.9, 26.6 | 5 |
| mtrack, mhold | 10.4, 13.9 | |
| ia1p, ia1n | 9.5, 11.0 | |
| ip, in | 6.8, 6.3 | |

Of the latch output capacitance, 4.2 fF lies between mp and mn and about 5 fF goes to vss. The
clock gates include the coupling caps' Metal5 bottom plates over the substrate. The Q amplifier
nets equal their I twins within 0.6 fF. The slave's outputs carry 0.7 and 1.2 fF more than the
master's, because the channel lines of the two latches lie at different heights.

## Divider bench on the extracted block

The bench is the PLL's divider deck (benches/divider.sp) run unchanged. signoff/qdiv.toml lists
only qdiv, so the bias, cml2cmos and phasebuf schematics come in through [spice] include.

| Corner | fmax (GHz) | fmin (GHz) | Supply current (mA) |
|---|---|---|---|
| tt | 8.30 | 4.00 | 7.64 |
| ss | 6.75 | | 7.34 |
| ff | 9.10 | 4.00 | 7.85 |

These come from the same run (commit 5c62dbe, extracted layout). The row qdiv_fmax asks for
8.1 GHz, so ss misses it and stands in signoff/pending. At every corner the first point that fails
still divides by two, but its I and Q swing is under the bench's 0.4 V (0.35 V at 7 GHz at ss).

To see which nets set the ss swing, we ran ngspice on the ss deck of commit 58f4a2b (the same
layout but for a 0.06 um narrower centre gap, and the same fmax) at 7 GHz with the wiring capacitors of one group of nets deleted from the extracted
netlist. The swing was 0.355 V as extracted, 0.479 V without the latch outputs, 0.431 V without
mtrack and mhold, 0.393 V without the clock gates, 0.387 V without the first-stage outputs,
0.362 V without the tails and 0.357 V without the I and Q outputs. So the latch outputs and the
track and hold sources matter most, and the tails hardly at all.

## Sign-off run

`signoff run signoff/qdiv.toml -j 2` on commit 5c62dbe took 302 s of wall time and 488 s of CPU
time (user and system, every simulator included) and ended SIGNOFF OPEN, with zero DRC errors,
an LVS match and qdiv_fmax pending. It also plants tests/faults/qdiv_clock_finger.patch, which
puts the outermost unit of each clock pair on the other clock phase, and LVS refuses it.

## Failures met

**LVS, hold gates open.** The first LVS left mp, mn, sp and sn unmatched, with one hold gate
alone on a net. A trunk tapped only the drain bus of a net that is both a drain and a gate in the
hold row. The taps now include both buses.

**DRC, first run.** M1.d: the gate stub of a one-finger unit was 0.075 um². The stub is now
0.34 um tall. M2.d: the Metal2 pads on the 0.5 um resistor heads were too small, and are now at
least 0.5 um long. V1.a and V1.b: the Via1 arrays of the side rails and the bottom rail overlapped
where the rails cross, so every rail now puts its cuts on one 0.96 um grid. TV1.d: the TopVia1 of
the ckbias strap was off the strap's centre and had 0.39 um of TopMetal1 around it. Pin.f_M3 and
Pin.f_M4: the pin boxes were wider than the 0.3 um wires and are now 0.2 um.

**DRC, pSD.b.** When the loads moved down next to the tie strip, their pSD came 0.09 um from the
strip's pSD. The loads now stand 0.3 um higher.

**Extraction, first layout.** Every bus spanned its whole column, the channel lines were 0.6 um
apart and the gate buses 0.55 um. The master outputs had 51 fF of wiring (20 fF of it between mp
and mn) and the tails 61 fF, and at tt the bench failed at 7.2 GHz (division ratio 3.2) and at
6 GHz (2.5). Short buses, a 1.5 um channel pitch, 1.2 um gate bus pitch, loads brought down to
the rows, pair rows pushed towards their drivers and clock units of four fingers took the outputs
to 17 to 19 fF and tt to 8.30 GHz.

**Tried and dropped.** Moving each pair's shared source to a Metal1 bus under its row took 1.2 fF
off mhold and 0.7 fF off mtrack, but the ss swing at 7 GHz went from 0.355 V to 0.344 V and fmax at
ss stayed 6.75 GHz, so it was not kept.

**Script.** Run without KLAYOUT_PATH, KLayout has no SG13_dev library and every PCell comes back
empty. The script now stops with that message.

## Resizing

A resize is a change of the constants at the top of layout/qdiv.py. The device sizes (BIAS,
LATCH_LOAD, TRACK, HOLD, CLOCK, LATCH_TAIL, AMP1_LOAD, AMP1_PAIR, AMP1_TAIL, AMP2_LOAD,
AMP2_PAIR, AMP2_TAIL, CK_UP, CK_DOWN, CK_FEED, CK_DECAP, COUPLING) copy circuits/qdiv.sp. The
unit constants (TRACK_UNIT, HOLD_UNIT, CLOCK_UNIT, AMP1_UNIT, AMP2_UNIT) give the fingers of one
unit, which must divide the pair's ng, and the script stops if it does not. Column widths, the
number of tail rows, the centre gap and every position come from the PCells' bounding boxes. A
trial with larger track, hold, clock, latch tail, latch load, pair, output tail and bias sizes
passed DRC and LVS with only these constants changed.

A new finger width under 2 um leaves less room for the three buses over the active, and the
script stops there too.
