# akaquadclock

akaquadclock is a 7.2 GHz dual-path LC PLL for IHP SG13G2 1.2 V devices. It is the clock source of a
multi-lane 7.2 Gb/s SerDes receiver and gives four 3.6 GHz phases, 90° apart, to the half-rate data and
edge samplers of the lanes. A 220 to 230 MHz reference is multiplied by 32 in an integer-N charge-pump
loop with separate proportional and integral paths. The oscillator is a complementary cross-coupled LC
with a 3-bit capacitor bank, and the quadrature phases come from an inductorless static CML
divide-by-two, two latches with rppd loads in a toggle loop, each buffered by a two-stage CML amplifier.

```
            +--------+      +-----+ UP,DN +-----+     +----------+
 ref ------>| refbuf |----->| pfd |------>| cpp |---->| Rp || Cp |--- vtune_p ---+
            +--------+      +-----+       | cpi |---->| Ci       |--- vtune_i ---+
                | /2           ^ fb       +-----+     +----------+               |
                v              |                                                 v
  ctrl_clk  +-------+  fb4  +--------+  +--------+  +-----+               +------------+
  <---------| logic |<------| presc4 |<-| tspc16 |<-| tap |<--+           | vco + bank |<-- coil
            +-------+       +--------+  +--------+  +-----+   |           +------------+
     band, ip_code, cp_en, vi_hold, cal_up, cal_dn            |                 |
                                                              |                 v
  ck0, ck90, ck180, ck270 <------ phasebuf <------------------+-- cml2cmos <-- qdiv
                                                   bias --> every block
```

Every analog block is a hand-written ngspice subcircuit in `circuits/`, one block a file, and
`circuits/akaquadclock.sp` wires them together. The logic (start-up sequencer, band search, bandwidth
calibration, lock detector) is not built yet, so the benches hold band, ip_code and the control bits
at preset values.

## Results

Every figure below comes from one whole `signoff run signoff/akaquadclock.toml` on this tree, at the
specification's corners (tt: 1.2 V, 27 C, fref 225 MHz; ss: 1.14 V, 125 C, fref 230 MHz; ff: 1.26 V,
-40 C, fref 220 MHz). All of them are simulated on the schematic with estimated wire loads, none on an
extracted layout, because no block is drawn yet. Rows marked "model" need the loop model, which is not
built yet.

| Row | Limit | tt | ss | ff | Bench | Status |
|---|---|---|---|---|---|---|
ROWS

The quadrature rows are worst over ten fixed-seed mismatch samples at tt, as the specification asks.
The divider's limit is held at the slow corner on the extracted layout in the specification, so the
schematic figures here are the starting point for the qdiv layout.

LOOPTEXT

## Running it

The machine needs ngspice 45, CMake, a C++17 compiler, the IHP SG13G2 PDK under `$PDK_ROOT`, and
`signoff`, the project's sign-off tool. `signoff run` judges every row of the specification, and its
last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending` with its reason.

Set up (builds the measurement tool) and run the main job, the closed transistor loop at typical:

```
make tools
make loop
```

Run the tests (the measurement code's ctest cases, then `signoff run` on every configuration in
`signoff/`, then the list of open items):

```
make test
```

`.ci/run` installs the Debian packages that the build uses and then calls `make test`.

Other targets: `make loop-behavioural` runs the loop on behavioural blocks with the plan's values,
and `make plots` redraws the figures in `doc/plots/` from the `vco` and `loop` runs at tt of the
last `signoff run` (it needs gnuplot).

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a block, and the top level |
| `benches/` | ngspice decks and the command benches that run them |
| `measure/` | `pllmeas`, the C++ measurement tool (edges, frequency, quadrature spacing, duty, lock decision, spur, band tables, area) |
| `tests/` | ctest cases for `pllmeas`, on synthetic waveforms in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, plots |
