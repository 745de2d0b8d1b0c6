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
| vco_fmin, lowest frequency over all bands | at most 7.04 GHz | 6.505 | 6.449 | 6.544 | vco | met |
| vco_fmax, highest frequency over all bands | at least 7.36 GHz | 8.041 | 8.117 | 7.938 | vco | met |
| vco_overlap, least overlap of adjacent bands | at least 30% of a step | 101.8 | 70.8 | 141.3 | vco | met |
| divider_fmax, 300 mV peak differential drive | at least 8.1 GHz | 10.40 | 8.70 | 11.20 | divider | met |
| quadrature_spacing, worst of 10 mismatch samples | at most 3 ps | 2.86 | | | quadrature | met |
| duty_cycle, I and Q over 10 mismatch samples | 48 to 52% | 49.03 to 50.89 | | | quadrature | met |
| reference_spur, with the measured VCO gain | at most -40 dBc | -51.4 | -50.3 | -57.7 | pfdcp | met |
| power, four phases into 100 fF each | at most 36 mW | 25.5 | | | top | met |
| lock_typical, closed loop in the two-run form | locked = 1 | 1 | | | loop | met |
| lock_corners, closed loop in the two-run form | locked = 1 | 1 | 1 | 1 | loop | met |
| bandwidth_low, bandwidth_high, peaking | 3.75 to 6.25 MHz, 1.5 dB | | | | model | pending, the model is not built |
| jitter, 10 kHz to 100 MHz at ss | at most 1.5 ps | | | | model | pending, the model is not built |
| lock_time from band search | at most 10 µs | | | | model | pending, the model is not built |
| model_agreement on a phase step | at most 20% | | | | loop | pending, the model is not built |
| logic_bench, logic_reset | 0 failures, 0 unknowns | | | | logic | pending, the logic is not built |
| flow_violations, flow_slack_slow, flow_slack_fast | 0, slack at least 0 ns | | | | flow | pending, the flow is not built |
| static_phase (stretch), worst of 10 mismatch samples | at most 15 ps | 58.9 | | | pfdcp | missed |
| jitter_stretch (stretch) | at most 1.2 ps | | | | model | not measured |
| area (stretch), reported | none | 104,248 µm² | | | top | estimate |

![Tuning curves at tt](doc/plots/vco_tuning.png)

The quadrature rows are worst over ten fixed-seed mismatch samples at tt, as the specification asks.
The divider's limit is held at the slow corner on the extracted layout in the specification, so the
schematic figures here are the starting point for the qdiv layout.

The area is an estimate from the netlist (`pllmeas area`): the summed area of every transistor,
resistor, capacitor and kit cell, doubled for spacing, wells and routing, plus 40,000 µm² for the coil,
which is not drawn. The capacitors of the loop filter and the oscillator make up most of it.

## The transistor loop

CI signs off the loop in the two-run form that the specification allows where one run would pass
30 minutes a corner. The stock ngspice 45 build that CI uses needs 5,631 CPU seconds per
simulated µs for the whole transistor PLL at tt (the transistor run of the clean-clone CI run), so
a single run of 0.63 µs would take about an hour a corner
(`doc/notes/loop-ci-runtime.md`). The `loop` bench does this at each corner:

1. Preset. A binary search over band at vtune_i = 0.6 V, as the logic's band search does, ends on
   the band whose frequency lies nearest 32·fref, and a secant search finds the vtune_i that meets
   32·fref in that band to 0.01%. Both run the oscillator loaded by its divider (the `vco` bench's
   circuit) with vtune_p at vcm, half the supply.
2. Fit. Kvi comes from the last two points of that search and Kvp from one more point at
   vcm + 0.1 V. Ip and Ii come from a DC run of the bias and both pumps at the preset code, with
   the outputs held at vcm and at the preset vtune_i.
3. Settling run (figures `behavioural_*`). `benches/loop_behavioural.sp` with those values
   (behavioural oscillator, dividers, detector and pumps, and the filter's nominal values) starts
   200 ps off and runs 0.6 µs. The feedback edge must stay within 50 ps of the reference edge over
   the last 20 cycles with no slipped cycle.
4. Transistor run (figures `check_*`). The whole PLL of `circuits/akaquadclock.sp`, every analog
   block as transistors, starts in lock from the preset, with the reference 100 ps ahead at the
   detector, and runs ten reference cycles after cp_en. It must give exactly one feedback edge for
   each reference edge and pull the error in by at least 5 ps.

`locked = 1` is printed only when both runs pass. The 50 ps window takes in the settled static
phase error of this first cut (below) and is a quarter of the detector's lock-window flag, which
the logic will use to declare lock. Band and ip_code (19, which gives 1.49 mA at tt) are held at
preset values.

| Loop bench figure | tt | ss | ff |
|---|---|---|---|
| preset band, vtune_i | 4, 0.746 V | 3, 0.713 V | 5, 0.711 V |
| fitted Kvi, Kvp (MHz/V) | 496, 284 | 499, 301 | 606, 273 |
| fitted Ip, Ii | 1.49 mA, 30.0 µA | 1.41 mA, 27.8 µA | 1.64 mA, 33.7 µA |
| settling run: locked, slips | 1, 0 | 1, 0 | 1, 0 |
| settling run: error over the last 20 cycles | -7.9 ps | -8.0 ps | -7.2 ps |
| settling run: last edge outside the window | 0.066 µs | 0.065 µs | 0.059 µs |
| open-loop frequency error of the preset (transistors) | -0.028% | -0.037% | -0.014% |
| transistor run: reference and feedback edges, slips | 11, 11, 0 | 11, 11, 0 | 11, 11, 0 |
| transistor run: error at the first and last edge | 105.6, 71.7 ps | 101.9, 94.9 ps | 106.6, 54.4 ps |
| transistor run: pull-in, less the preset's own drift | 46.3 ps | 23.2 ps | 58.8 ps |
| transistor run: CPU time per simulated µs, stock build in CI | 5631 s | 5359 s | 5534 s |

The pull-in is the fall of the error over the run less the drift that the preset's own frequency
error gives (the open-loop error times the reference period, a cycle). The small settled error of
the settling run is the time step of its digital events, not a pump offset.

The single-run form is kept as the `loop_long` bench (`make loop-long`). It runs the same preset
and alignment, starts the whole transistor PLL 200 ps off and closes it for 0.6 µs, with the same
lock decision on the last 20 cycles. Its run at tt in the working session (with a faster build of
ngspice 45 that gives the same time points) printed:

| loop_long figure at tt | value |
|---|---|
| preset band, vtune_i | 4, 0.746 V |
| open-loop frequency error of the preset | -0.028% |
| locked, slips (135 reference cycles) | 1, 0 |
| phase error over the last 20 cycles, feedback minus reference | +28.7 ps |
| last reference edge outside the 50 ps window | 0.095 µs |
| CPU time per simulated µs (working session's build) | 1205 s |

![Lock transient at tt](doc/plots/lock_transient.png)

The settled phase error comes from the integral pump. Its UP and DN currents were matched at
0.6 V, and away from that point they differ by about 2% at DC, which over the 0.45 ns on-time of
the reset path, together with the charge that the pump's source nodes share each cycle, is worth
20 to 30 ps. The `pfdcp` bench holds the pump at the same lock point and reads a static phase
error of 49 ps at tt (59 ps worst over the mismatch run), so the static-phase stretch row is missed
(`doc/notes/cpi-lock-point-mismatch.md`).

`make loop-behavioural` runs the behavioural deck alone with the first-cut values of the loop
budget (akaquadclock architecture, section Loop budget). It was the first step of the loop.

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

`.ci/run` installs the Debian packages that the build uses and then calls `make test`. CI runs the
stock ngspice 45 build, about five times slower on these decks than the working session's build.
A clean-clone run of `.ci/run` on 8 cores took 36.5 minutes (27 for the benches, 9 for the fault),
over the 30 minutes that the project aims at. With the session's build the same `signoff run` took
11 minutes.

Other targets: `make loop-behavioural` runs the loop on behavioural blocks with the first-cut budget values,
and `make plots` redraws the figures in `doc/plots/` from the `vco` and `loop` runs at tt of the
last `signoff run` (it needs gnuplot).

`benches/blocks_*.sp` are the block checks of bias, phasebuf, tspc16, presc4 and refbuf, run by hand
(for example `signoff sim signoff/akaquadclock.toml blocks_tspc16 --corner ss`). No row reads them,
so `signoff run` skips them.

## Blocks

| Block | Circuit |
|---|---|
| bias | Beta multiplier with an rppd resistor and a start-up branch that turns off once running; five 50 µA PMOS outputs, each into a diode of the block it feeds |
| coil | Pi model of the tank coil: 1.0 nH with 4.11 Ω in series (Q of 11 at 7.2 GHz) and 15 fF to ground at each end. Its L, R and C are the only ideal elements of the design |
| vco | Complementary cross-coupled LC with an NMOS tail mirrored 1:60. The NMOS gates are AC-coupled so that the oscillator starts at ss and -40 C. A 3-bit bank of cap_cmim (56, 112 and 224 fF a side) with NMOS switches, where a set bit lowers the frequency. The main and proportional varactors are arrays of lv NMOS cells (rfmode=1) whose gates are AC-coupled and biased at 1.0 V, which centres their C-V step in the 0.3 to 0.9 V tuning range |
| qdiv | The static divider with quadrature outputs of C. Kromer et al., "A 40-GHz Static Frequency Divider With Quadrature Outputs in 80-nm CMOS" (Sections II and III), without inductors: two CML latches with 425 Ω rppd loads in a toggle loop, the clock AC-coupled through 490 fF with its common mode at 0.79 of the supply, and a two-stage CML amplifier on each of I and Q |
| cml2cmos | A coupling capacitor into a self-biased inverter, then a second inverter, one for I and one for Q |
| phasebuf | Four-stage inverter taper into the 100 fF sampler load, and a tap inverter off the third stage, one a phase so that all four see the same load |
| tspc16 | Four TSPC divide-by-two stages clocked from the phase-0 tap, with copies of the first stage on the other three taps |
| presc4 | Two kit flip-flops in ripple toggle |
| refbuf | Kit delay gate and buffer to the detector, and a kit flip-flop toggling at half the reference for ctrl_clk |
| pfd | Two kit flip-flops with a NAND reset path. The lock-window flag samples UP xor DN with a copy delayed by a kit delay gate and two inverters, so the window tracks the corner, and holds until lockwin_clr |
| cpp | Current-steering pump with a dummy branch. ip_code sets Ip from about 0.5 to 3.0 mA through five cascaded switched-ratio mirrors, each multiplying by 6^(2^k/31) when bit k is set, so the steps are geometric. cal_up and cal_dn add Ip/8 slices, and itrim feeds Ip/50 to cpi |
| cpi | The same structure at Ip/50, mirrored from itrim |
| cpfilter | Rp of 1.5 kΩ rppd from vtune_p to vcm with Cp of 5.0 pF, Ci of 12.2 pF on vtune_i, vcm from a decoupled 3k/3k divider, and a transmission gate that ties vtune_i to vmid when vi_hold is set |

Sizes and the reason for each are given beside every device in its file. `doc/notes/` keeps each
design failure met on the way, with its cause and fix, and `doc/design_review.rst` keeps the review
of the plan.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a block, and the top level |
| `benches/` | ngspice decks and the command benches that run them |
| `measure/` | `pllmeas`, the C++ measurement tool (edges, frequency, quadrature spacing, duty, lock decision, spur, band tables, area) |
| `tests/` | ctest cases for `pllmeas`, on synthetic waveforms in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, plots (drawn by `make plots` with `scripts/`) |
| `scripts/` | plot scripts for gnuplot |
