# qdiv: simulating the extracted divider at the speed of the schematic

## What was seen

Magic writes every gate finger of the drawn divider as its own transistor, so the extracted qdiv
of the first layout (commit 33fb9f8, the sizes before the wire-load resize) held 492 transistors
where the schematic has 27. The divider bench at tt took 177 CPU-seconds on that netlist and 34 on
the schematic. Every bench of the PLL holds qdiv, and the transistor loop already takes about
15 CPU-minutes a corner, so the extracted netlist as written would have taken CI well past its
CPU budget.

## What was tried

All runs are the divider bench at tt on the extracted layout of 33fb9f8 (the deck and cells of
`signoff sim signoff/akaquadclock.toml divider --corner tt`, rerun with ngspice on an edited
cells file). The swings are the I output's peak-to-peak at 8.1, 8.2 and 8.3 GHz.

| Netlist | CPU (s) | fmax (GHz) | Swing at 8.1 / 8.2 / 8.3 GHz (V) |
|---|---|---|---|
| Magic's, one device a finger | 177 | 8.30 | 0.4636 / 0.4496 / 0.4300 |
| fingers merged into one device with ng, pre_layout dropped | 30 | 8.30 | 0.4601 / 0.4429 / 0.4131 |
| fingers merged into one device with ng, pre_layout=0 kept | 28 | 10.50 | not comparable |
| fingers merged into one device with m | 34 | 8.30 | 0.4638 / 0.4499 / 0.4302 |

The ng form is not the same circuit. The kit divides the outer fringe capacitance of its MOS
model (cfrw) by ng, so 56 fingers drawn as one ng=56 device lose about 0.4 fF on each finger
edge. An AC test of one 112/0.13 um device at a 0.8 V gate gives a gate capacitance of 146 fF as
56 single fingers, 103 fF as one ng=56 device with pre_layout=0, and 151 fF as the schematic's
ng=56 device with pre_layout=1. With pre_layout dropped, the default of 1 lengthens the overlap and
happens to make up most of the difference, which is why that row looks close.

## Fix

`layout/merge_fingers.py` merges the fingers that share all four nets, the model and every size
into one kit device with `m` set to their count and the mean junction geometry, taking a finger
that is drawn the other way round with its drain and source junctions swapped. That is the same
circuit as Magic's, which the table shows to four digits, and ngspice evaluates it once. Every
capacitor of the extraction is kept. `make extracted` writes it to
build/extracted/qdiv_merged.spice, and both configurations name it as the project's own
extraction (`extracted`), which signoff matches against the schematic and compares with Magic's
capacitance.

## Layout fault

`signoff extract` exits non-zero when the layout does not match the schematic, so `make
extracted` fails on the planted layout fault. The fault's build is therefore `make layout`. The
lvs check of `signoff run signoff/qdiv.toml` extracts the patched GDS itself and refuses it
(seen on a copy with tests/faults/qdiv_clock_finger.patch applied), so the merged netlist left
from the clean build is never what catches it.
