# qdiv layout

The quadrature divider of circuits/qdiv.sp is drawn by one KLayout script, layout/qdiv.py. It
places the kit's PCells (sg13_lv_nmos as `nmos`, sg13_lv_pmos as `pmos`, `rppd`, `cmim`, `ptap1`
and `ntap1`) and draws every wire and via itself. `make layout` writes build/gds/qdiv.gds with the
top cell `qdiv`, and signoff/qdiv.toml signs the block off alone (DRC, LVS, extraction and the
divider bench on the extracted netlist).

![qdiv layout](../plots/qdiv_layout.png)

The picture is drawn by `make plot-layout` from layout/qdiv.py.

## Floorplan

The block is two mirror-image halves about a vertical centre line. From the left edge to the
centre the left half holds the I output amplifier (second stage), the I first stage and the
master latch. The right half holds the Q amplifiers and the slave latch in the same places. Every
stage is a column with its tail rows at the bottom, its pair rows over the tail and its two loads
under the vdd rail. The latch column has, from the bottom, eight tail rows, the clock pair, the
hold pair and the track pair. The amplifier pair rows are raised to the height of the track pair,
so the latch outputs and the first-stage outputs reach them with short trunks, and only the tail
trunks of the amplifiers are long.

Above the vdd rail are the two 18 um coupling caps with their 9.4 um bias resistors, the ckbias
decoupling cap in the middle, the 11 um upper clock divider resistor on the left and the 36.3 um
lower one lying across the top. The replica bias stands right of the Q coupling cap (see below).

Inside a row each unit is one PCell. Its drains run on Metal2 buses over the active, its source
on a third bus between them, and its gates on Metal2 buses beside the row, joined to the fingers
by a poly bar with contacts. Metal3 trunks run vertically and tap the buses of their net. Metal4
lines join the columns, in a channel that runs from the top of the rows up over the loads (latch
outputs and first-stage outputs) and over the vdd rail (ckgp, ckgn, and a vss line for the
decoupling caps and the bias ties). Metal5 and TopMetal1 are left to the MIM caps, except for the
tb line down the right ring.

A bus ends at its last via or trunk, to keep the coupling between parallel buses low. Signal
buses, trunks and lines are 0.2 um wide.

## Matching

Each pair is split into units and interleaved, ABBA for two units a side and ABBAAB for three, so
both halves of a pair share one centroid in the row (ABBAAB is off by a third of a unit). The
units are: track pairs 3 units of 3 fingers a side, hold pairs 3 of 3, clock pairs 2 of 4,
first-stage pairs 2 of 2 and output pairs 2 of 5.

In the latch and amplifier pair rows the first gate net runs on a bus above the row and the
second on a bus under it, so the two gate buses of a differential pair lie a row apart. The hold
pair has no gate buses at all. Each unit's gate bar sits next to the drain bus of the gate's own
net (mp gates on top, next to the mp bus, and mn gates underneath, next to the mn bus) and joins
that bus with one via.

The Q half is the I half mirrored, so every wire of the Q path has the length of its I twin. The
cross-coupling is mirrored too: the line that takes mp and mn to the slave's track pair is the
mirror of the line that takes sp and sn to the master's. The channel lines are ordered mp, sp,
mn, sn at a 2.5 um pitch, so no line runs next to its own differential partner. The loads of a
pair stand side by side 0.8 um apart, and a stage's pair row is pushed towards the column that
drives its gates.

## Replica bias

Every tail takes its gate from tb. The replica bias that sets tb sits in the corner above the vdd
rail, right of the Q coupling cap, in two small columns and a cap:

- The OTA column holds the bias diode and the OTA tail in one row, the OTA input pair in the next,
  and the two sg13_lv_pmos loads in their own NWell on top. An ntap1 strip 1 um high (the kit's
  NBL.a minimum) lies in the same NWell above the loads and is tied to vdd with the load sources.
- The replica column holds the 8 um replica tail, the 2.22 um input device with its gate on vdd,
  and the 7.9 um rppd replica load standing above them.
- The 150 fF tb cap stands in the corner, its bottom plate strapped down to the vss line.

A ptap1 strip under the vss line of the top channel ties the substrate next to the bias nmos.
The 21.5 um upper vref resistor stands on the vdd rail at the left edge, the 30 um lower one lies
across the top, right of the clock divider, and a Metal4 line along the top joins them to the
OTA. tb leaves the corner on a Metal4 line, drops down the right ring on Metal5 and feeds the
Metal4 line under the tails.

## Supplies and substrate ties

vdd and vss are 4 um rails on Metal1 and Metal2, joined by Via1 arrays. The block draws 11.1 mA at
tt. Every tail reaches the vss rail and its pair through two or three 0.8 um Metal3 trunks, with
two Via2 cuts at each bus. A ring of `ptap1` strips under Metal1 and Metal2 surrounds the block
and is vss, one more strip crosses the block between the rows and the loads, and a third runs up
the centre line between the two latches, so every nmos is within the kit's 20 um of a tie (LU.b).

## Ports

| Port | Layer | Place |
|---|---|---|
| ckp, ckn | TopMetal1 | top plates of the coupling caps |
| ip, in, qp, qn | Metal3 | output trunks of the second stages |
| ib | Metal3 | trunk of the bias diode in the replica bias corner |
| vdd | Metal2 | rail over the loads |
| vss | Metal2 | rail at the bottom |

## Area and capacitance

The block is 112.8 by 102.6 um (qdiv.area_um2 = 11576). The figures below come from
`signoff run signoff/qdiv.toml -j 3` on commit 2200ad6, from the extracted layout
(build/signoff/qdiv/netlists/qdiv.spice, which `signoff extract signoff/qdiv.toml qdiv` also
writes to build/extracted/qdiv.spice). The wiring capacitance of the block is
qdiv.wiring_fF = 681.3 fF. A net's figure is the sum of every extracted capacitor on it, to vss
and to other nets, and the estimate is the wire load that doc/notes/qdiv-wire-loads.md put on the
schematic.

| Nets | Extracted (fF) | Estimate (fF) |
|---|---|---|
| mp, mn (master outputs) | 22.5, 24.2 | 15 |
| sp, sn (slave outputs) | 23.4, 25.0 | 15 |
| mtrack, mhold | 13.8, 16.2 | 5 |
| mtail, stail (latch tails) | 63.9, 63.9 | 5 |
| ckgp, ckgn (clock gates) | 23.6, 22.8 | 5 |
| ia1tail, ia2tail (I tails) | 18.9, 26.8 | 5 |
| ia1p, ia1n | 9.4, 11.4 | |
| ip, in | 7.0, 7.4 | |
| tb | 177.2 | 10 (and the 150 fF cap) |
| vref, rep | 9.5, 2.9 | 2, 2 |

Most of the latch output capacitance sits inside the pair rows. On commit 51eedd9, of the 22.1 fF on mp, 5.1 fF
goes to mhold and 3.6 fF to mtrack, mostly between the drain and source strips of the PCells,
6.3 fF goes to vss and 1.9 fF to mn. A hold row of 18 fingers of 2 um drawn alone, with its
buses and no other wiring, carried 6.1 and 6.4 fF from mp and mn to mhold, so this part grows with
the device width more than with the wiring. The latch tails carry 7.8 fF to mtrack and mhold in
the clock row, and tb includes the tb cap's plates. The clock gates include the coupling
caps' Metal5 bottom plates over the substrate (11.6 fF of the 23.4 fF on ckgp).

mn and sn carry 1.6 to 1.7 fF more than mp and sp. Their gate buses lie under the rows in the
slave's track pair and the first-stage pair, so their trunks are longer, and the bottom drain bus
of the hold pair lies next to the clock pair's gate bus.

## Divider bench on the extracted block

The bench is the PLL's divider deck (benches/divider.sp) run unchanged. signoff/qdiv.toml lists
only qdiv, so the bias, cml2cmos and phasebuf schematics come in through [spice] include. The
figures come from the run on commit 2200ad6 named above.

| Corner | fmax_ghz | span_low_ghz | iqdiv_ma |
|---|---|---|---|
| tt | 9.99 | 4.75 | 11.11 |
| ss | 8.49 | 4.50 | 8.62 |
| ff | 10.79 | 5.50 | 13.70 |

The row qdiv_fmax asks for 8.1 GHz. At ss the last passing point is 8.5 GHz and 8.6 GHz fails.
Before the sizes of doc/notes/qdiv-layout-quadrature.md (commit 51eedd9) the divider reached
8.2 GHz at ss with 0.405 V of I swing against the bench's 0.4 V, one grid step above the row, and
worked down to 4 GHz at every corner. With the new sizes the loop races below 4.5 to
5.5 GHz (doc/notes/qdiv-low-frequency.md), still inside the 6.4 GHz of divider_span_low.

## Hold and clock fingers

To shorten the latch rows, the hold pairs (xmhp, xmhn, xshp, xshn) are drawn with 9 fingers of
4 um instead of 18 of 2 um, and the clock pairs (xmct, xmch, xsct, xsch) with 8 fingers of 4 um
instead of 16 of 2 um. circuits/qdiv.sp now gives them ng=9 and ng=8, with w and l unchanged, so
the script's constants still copy the schematic. LVS merges the fingers of a device either way.
On the schematic, which has no wire estimates since 9752d89, the divider bench with these finger
counts gives the figures below (`signoff sim signoff/qdiv.toml divider --corner X --schematic
--samples 0 -j 1 --out /work/runs/qlay2/sch_div_X`, circuits/qdiv.sp of commit 2481996).

| Corner | fmax_ghz (schematic) | iqdiv_ma |
|---|---|---|
| tt | 11.80 | 9.43 |
| ss | 10.00 | 7.63 |
| ff | 12.00, the top of the grid | 11.36 |

The quadrature, crossing and PLL benches were not run again for this change. They simulate the
extracted netlist, which has the drawn fingers in any case.

## Sign-off run

`signoff run signoff/qdiv.toml -j 3` on commit 51eedd9 took 211 s of wall time and 601 s of CPU
time (user and system, every simulator included) and ended SIGNOFF PASS, with zero DRC errors,
an LVS match and qdiv_fmax met at every corner. It also plants
tests/faults/qdiv_clock_finger.patch, which puts the outermost unit of each clock pair on the
other clock phase, and LVS refuses it. The same run on commit 2481996, where signoff/pending
still listed qdiv:spec:qdiv_fmax, gave the same figures and failed only because nothing failed
under that row any more, so the row was removed.

The same run on commit 2200ad6, with the sizes of doc/notes/qdiv-layout-quadrature.md, ended
SIGNOFF PASS with the figures above.

## Failures met

**LVS, replica load open.** The first drawing of the replica bias left both heads of the 7.9 um
replica load unconnected (rep was missing one rppd end, and vdd one). The trunks of rep and vdd
had been pushed off the heads by other trunks and tapped nothing. Each head now has a Metal2
strap to its trunk.

**DRC, M2.d.** With 0.2 um buses, the short gate buses of the OTA rows were under the Metal2
minimum area of 0.144 um². A bus is now at least 0.8 um long.

**Extraction, new sizes.** The first drawing for the new sizes (the old floorplan with the new
constants and the replica bias) put 30 to 33 fF on the latch outputs, 7.8 fF of it between mp
and mn, 17 and 20 fF on mtrack and mhold and 30 fF on the clock gates. At ss the bench reached
7.50 GHz, and 7.8 GHz divided by two with 0.22 V of swing. We then ran ngspice on that ss deck
at 7.8 GHz with the wiring capacitors of one group of nets deleted from the extracted netlist.
Without the latch outputs' capacitance the I swing rose most (0.22 to 0.60 V), then without only
the mp to mn and sp to sn capacitors (0.51 V), without mtrack and mhold (0.47 V), without the
clock gates (0.33 V) and without the first-stage outputs (0.26 V). On the third step below,
deleting the capacitors between the tails and mtrack or mhold moved the swing at 8.1 GHz from
0.324 to only 0.328 V.

The steps below each took the ss bench a little further. The rows up to the hold gates are
working copies of layout/qdiv.py between commits 6541b6f and 1dd3b61, the last two are commits.
Each was extracted with `signoff extract signoff/qdiv.toml qdiv` and run with `signoff sim
signoff/qdiv.toml divider --corner ss --samples 0 -j 1`.

| Step | mp, mn (fF) | mp to mn (fF) | I swing at 8.1 GHz (V) | fmax_ghz at ss |
|---|---|---|---|---|
| first drawing | 30.2, 31.7 | 7.8 | | 7.50 |
| channel lines ordered mp, sp, mn, sn, 0.2 um source and drain buses, amplifier pairs raised | 26.9, 29.0 | 4.9 | 0.21 | 7.80 |
| second gate bus under the row, clock lines 2.4 um apart | 25.9, 28.2 | 2.9 | 0.32 | 7.89 |
| every signal wire 0.2 um | 25.2, 27.6 | 2.8 | 0.36 | 8.00 |
| hold gates on their drain buses | 24.8, 27.0 | 2.7 | 0.37 | 8.00 |
| hold pairs as 9 fingers of 4 um (commit 1dd3b61) | 22.4, 24.9 | 2.2 | 0.44 | 8.10 |
| clock pairs as 8 fingers of 4 um, channel pitch 2.5 um (commit 2481996) | 22.1, 23.8 | 1.9 | 0.46 | 8.20 |

Note that 8.10 does not meet the row. The bench prints the frequency it measures, just under
the grid value (8.0998 for 8.1 GHz), so the row needs the 8.2 GHz point to pass at ss. The sign-off
run of commit 1dd3b61 failed there with 0.387 V of swing at 8.2 GHz.

**Tried and dropped.** Wider gate bus pitch (2.0 um) and moving the channel up off the tie strip
each changed the latch outputs by under 0.4 fF.

These failures met the old sizes and still shape the script:

**LVS, hold gates open.** A trunk tapped only the drain bus of a net that is both a drain and a
gate in the hold row. The taps include both buses (the hold gates now sit on the drain buses).

**DRC, first run.** M1.d: the gate stub of a one-finger unit was 0.075 um², and the stub is now
0.34 um tall. M2.d: the Metal2 pads on the 0.5 um resistor heads are at least 0.5 um long. V1.a
and V1.b: the Via1 arrays of crossing rails overlapped, so every rail puts its cuts on one 0.96 um
grid. TV1.d: the TopVia1 of a cap strap must sit on the strap's centre line. Pin.f_M3 and
Pin.f_M4: pin boxes are 0.2 um.

**DRC, pSD.b.** The loads stand 0.3 um clear of the tie strip, whose pSD came too close.

**Extraction, first layout of the old sizes.** Buses over whole columns, 0.6 um channel pitch and
0.55 um gate bus pitch gave 51 fF on the master outputs. Short buses, wider pitches and the loads
brought down to the rows fixed it.

**Script.** Run without KLAYOUT_PATH, KLayout has no SG13_dev library and every PCell comes back
empty. The script stops with that message.

## Resizing

A resize is a change of the constants at the top of layout/qdiv.py. The device sizes (BIAS,
LATCH_LOAD, TRACK, HOLD, CLOCK, LATCH_TAIL, AMP1_*, AMP2_*, CK_*, COUPLING, REF_UP, REF_DOWN,
REPLICA_*, OTA_* and TB_DECAP) copy circuits/qdiv.sp. The unit constants (TRACK_UNIT, HOLD_UNIT,
CLOCK_UNIT, AMP1_UNIT, AMP2_UNIT) give the fingers of one unit, which must divide the pair's ng,
and the script stops if they do not. Column widths, the number of tail rows, the centre gap and
every position come from the PCells' bounding boxes. When the columns get narrower than the
clock strip and the replica bias need, the outer margins grow.

A finger under 2 um leaves too little room for the three buses over the active, and the script
stops there too.
