# akaquadclock

akaquadclock is a 7.2 GHz dual-path LC PLL for IHP SG13G2 1.2 V devices. It is the clock source of a
multi-lane 7.2 Gb/s SerDes receiver and gives four 3.6 GHz phases, 90° apart, to the half-rate data and
edge samplers of the lanes. A 220 to 230 MHz reference is multiplied by 32 in an integer-N charge-pump
loop with separate proportional and integral paths. The oscillator is a complementary cross-coupled LC
with a 3-bit capacitor bank, and the quadrature phases come from an inductorless static CML
divide-by-two, two latches with rppd loads in a toggle loop, each buffered by a two-stage CML amplifier.
A small digital block calibrates the loop gain, searches the band and watches lock.

```
            +--------+      +-----+ UP,DN +-----+     +----------+
 ref ------>| refbuf |----->| pfd |------>| cpp |---->| Rp || Cp |--- vtune_p ---+
            +--------+      +-----+       | cpi |---->| Ci       |--- vtune_i ---+
                | /2           ^ fb       +-----+     +----------+               |
                v              |                                                 v
  regs <--> +-------+  fb4  +--------+  +--------+  +-----+               +------------+
  lock <----| logic |<------| presc4 |<-| tspc16 |<-| tap |<--+           | vco + bank |<-- coil
            +-------+       +--------+  +--------+  +-----+   |           +------------+
     band, ip_code, cp_en, vi_hold, cal_up, cal_dn            |                 |
                                                              |                 v
  ck0, ck90, ck180, ck270 <----- phasepair <------------------+-- cml2cmos <-- qdiv
                                                   bias --> every block
```

Every analog block is a hand-written ngspice subcircuit in `circuits/`, one block a file, and
`circuits/akaquadclock.sp` wires them together. The logic is SystemVerilog in `rtl/`, and
`model/` holds the event-driven loop model that runs the Verilated logic against the analog blocks
as measured at each corner.

## Results

The figures below come from the CI run of commit 340196d (`CI=true bash .ci/run` on a clean clone),
which ran `signoff run signoff/akaquadclock.toml` at the specification's corners (tt: 1.2 V, 27 °C,
fref 225 MHz; ss: 1.14 V, 125 °C, fref 230 MHz; ff: 1.26 V, -40 °C, fref 220 MHz). The divider qdiv
is drawn, and every bench that holds it simulates its extracted layout. Every other block is its
schematic with estimated wire loads. "extracted qdiv" in the source column marks the rows whose
bench holds the drawn divider. Model figures come from the loop model on the parameters that the
`model` bench measured at the same corner. Rows marked "project" are the project's own. The run
ended SIGNOFF OPEN with 46 of 60 items passed, every failure on the pending list and the four
simulated faults caught, and `signoff run signoff/qdiv.toml` ended SIGNOFF PASS.

| Row | Limit | tt | ss | ff | Bench | Source | Status |
|---|---|---|---|---|---|---|---|
| vco_fmin, lowest frequency over all bands | at most 7.04 GHz | 6.665 | 6.683 | 6.649 | vco | schematic, extracted qdiv | met |
| vco_fmax, highest frequency over all bands | at least 7.36 GHz | 7.899 | 8.051 | 7.720 | vco | schematic, extracted qdiv | met |
| vco_overlap, least overlap of adjacent bands | at least 30% of a step | 545 | 487 | 576 | vco | schematic, extracted qdiv | met |
| vco_overlap_typical (project), vco_overlap at tt alone | at least 30% of a step | 545 | | | vco | schematic, extracted qdiv | met |
| vco_pushing (project), supply pushing with vtune_p held | -200 to 200 MHz/V | -1486 | -1734 | -1306 | vco | schematic, extracted qdiv | missed, pending |
| hold_margin (project), reach left after a move between -40 and 125 °C | at least 0% | 11.2 | 12.5 | 13.5 | vco_hold | schematic, extracted qdiv | met |
| divider_fmax, 300 mV peak differential drive | at least 8.1 GHz | 9.99 | 8.49 | 10.79 | divider | extracted qdiv | met |
| divider_span_low (project), low end of the divide-by-two span | at most 6.4 GHz | 4.75 | 4.50 | 5.50 | divider | extracted qdiv | met |
| quadrature_spacing, worst of 10 mismatch samples | at most 3 ps | 1.21 | | | quadrature | extracted qdiv | met |
| duty_cycle, I and Q over 10 mismatch samples | 48 to 52% | 49.35 to 50.35 | | | quadrature | extracted qdiv | met |
| quadrature_settling (project), spacing drift between the last two windows | at most 0.02 ps | 0.006 | | | quadrature | extracted qdiv | met |
| lanes_spacing_typical (project), lanes_spacing at tt alone | at most 3 ps | 0.123 | | | lanes | schematic, extracted qdiv | met |
| lanes_spacing (project), far lane | at most 3 ps | 0.123 | 0.341 | 0.086 | lanes | schematic, extracted qdiv | met |
| lanes_duty (project), far lane, four phases | 48 to 52% | 49.59 to 49.65 | 48.63 to 48.91 | 49.74 to 49.78 | lanes | schematic, extracted qdiv | met |
| lanes_settling (project), far-lane drift between windows | at most 0.02 ps | 0.0003 | 0.003 | 0.0006 | lanes | schematic, extracted qdiv | met |
| lanes_quadrature_mismatch, worst of 10 samples, after a lane correction | at most 3 ps | 8.70 | | | lanes | schematic, extracted qdiv | missed, pending |
| lanes_duty_cycle_mismatch, 10 samples, after a lane correction | 48 to 52% | 46.58 to 52.71 | | | lanes | schematic, extracted qdiv | missed, pending |
| lanes_settling_mismatch (project), 10 samples | at most 0.02 ps | 0.003 | | | lanes | schematic, extracted qdiv | met |
| lanes_missed_cycles (project), lane outputs' cycles without one rising edge | 0 | 0 | 0 | 0 | lanes | schematic, extracted qdiv | met |
| lanes_missed_cycles_cold (project), the same at -40 °C over 4 mismatch samples | 0 | | 0 | | lanes | schematic, extracted qdiv | met |
| converter_duty_temps, each converter output at both temperature ends | 48 to 52% | 50.26 to 50.51 | 49.41 to 49.61 | 49.56 to 49.75 | quadrature | schematic, extracted qdiv | met |
| reference_spur, with the measured VCO gain | at most -40 dBc | -59.5 | -56.1 | -62.9 | pfdcp | schematic, extracted qdiv | met |
| cal_margin (project), calibration swing inside the pump's 2% range | at least 0 V | 0.178 | 0.083 | 0.203 | pfdcp | schematic, extracted qdiv | met |
| lockwin_in_lock (project), flag in lock | 0 | 0 | 0 | 0 | pfdcp | schematic, extracted qdiv | met |
| lockwin_at_400ps (project), flag with the reference 400 ps ahead | 1 | 1 | 1 | 1 | pfdcp | schematic, extracted qdiv | met |
| bandwidth_low, least over every band that holds 32·fref, after trim | at least 3.75 MHz | 4.55 | 4.72 | 3.92 | model | model | met |
| bandwidth_high, greatest over those bands, after trim | at most 6.25 MHz | 4.93 | 5.00 | 4.60 | model | model | met |
| peaking, greatest over those bands, after trim | at most 1.5 dB | 0.63 | 0.54 | 0.84 | model | model | met |
| peaking_typical (project), peaking at tt alone | at most 1.5 dB | 0.63 | | | model | model | met |
| jitter, 10 kHz to 100 MHz at 3.6 GHz (estimate, reference clean) | at most 1.5 ps at ss | | 0.83 | | model | model | met |
| lock_time from the start of band search, worst of 8 start phases | at most 10 µs | 6.89 | 7.03 | 7.05 | model | model | met |
| power, four phases into 100 fF each, in lock | at most 36 mW at tt | 31.9 | | | top | schematic, extracted qdiv | met |
| lock_typical, closed loop in the two-run form | locked = 1 | 1 | | | loop | schematic, extracted qdiv | met |
| lock_corners, closed loop in the two-run form | locked = 1 | 1 | 1 | 1 | loop | schematic, extracted qdiv | met |
| model_agreement, response to a 100 ps reference step | at most 20% | 13.4 | 11.5 | 15.9 | loop | transistors and model | met |
| logic_bench, failed checks of the 16 cases | 0 | 0 | | | logic | model | met |
| logic_reset, outputs X or Z after reset in Icarus | 0 | 0 | | | logic | RTL | met |
| flow_violations, routing and DRC of the routed logic | 0 | 0 | | | flow | routed logic | met |
| flow_slack_slow, flow_slack_fast, worst of setup and hold | at least 0 ns | | 0.317 (slow) | 0.102 (fast) | flow | routed logic | met |
| static_phase (stretch), worst of 10 mismatch samples | at most 15 ps | 40.3 | | | pfdcp | schematic, extracted qdiv | missed |
| jitter_stretch (stretch) | at most 1.2 ps at ss | | 0.83 | | model | model | met |
| area (stretch), reported | none | 118,186 µm² | | | top | estimate | reported |

The quadrature rows are worst over ten fixed-seed mismatch samples at tt, as the specification asks.
They are read at the divider's amplifier outputs, and over the same samples the four CMOS outputs
ck0 to ck270 give 0.60 to 9.13 ps of spacing error and 48.25 to 53.15% duty. The quadrature bench
reads the last of two 5-cycle windows that must agree within 0.02 ps (note "quadrature: reading a
settled window"). The three rows of the typical corner alone read the same figures as their full
rows, and the simulated faults are judged on them (see "Running it"). The static-phase row took
three recorded attempts at the integral pump, and its third (cascoded sources, a dump node held at
vtune_i by followers) gives 7.3 ps at tt without mismatch and 40.3 ps in the worst of the ten
samples, both with the pump outputs held at the lock point (pfdcp bench, note "cpi: mismatch at the
lock point, schematic with the extracted divider). The closed loop rests further out: the loop
bench's settling run, with the transistor detector and pumps and the behavioural oscillator and
dividers, ends at +24.2 ps at tt in the same CI run.

The lock has since gained five rows for the lane correction and the converters. The locked
lanes_quadrature_mismatch and lanes_duty_cycle_mismatch replace the project's lanes_spacing_mismatch
and lanes_duty_mismatch and read the same figures, but after a lane correction that is not built
yet. lanes_drift_duty and lanes_drift_spacing read figures that no bench prints yet. These four
stand in `signoff/pending`. converter_duty_temps reads the duty of each converter output from the
quadrature bench at both temperature ends. The project's rows lanes_missed_cycles and
lanes_missed_cycles_cold count the cycles of any of the 16 lane outputs without exactly one rising
edge, the second at ss and -40 °C over four mismatch samples.

The supply pushing misses its row by a factor of seven to nine. The varactor gate biases are a
divider of vdd at 0.97 of vdd, because the bands need their gates near 1.16 V to reach above
mid-rail. Six ground-referenced, filtered and buffered gate biases were tried, and the best met
the row at tt and ff (-89 and +22 MHz/V) but held vbias near 0.8 V, where the hold over
temperature fails (note "vco: supply pushing through the varactor bias"). 10 mV of supply ripple
at fref gives a spur of -40.6, -39.3 and -41.1 dBc at tt, ss and ff on the 3.6 GHz phases (pfdcp
`ripple_spur_dbc`, frequency modulation only).

The area is an estimate from the netlist (`pllmeas area`): the summed area of every transistor,
resistor, capacitor and kit cell, doubled for spacing, wells and routing, plus 40,000 µm² for the
coil, which is not drawn. Of the 39,093 µm² of devices, the capacitors take 20,582 µm², most of
them the loop filter's and the oscillator's, and the transistors 16,718 µm².
It leaves out the logic, whose routed block is 314.3 by 314.3 µm (see "The routed logic"). The
drawn divider itself measures 11,576 µm².

Other figures of the same run:

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| band step at 32·fref | 1.22% | 1.39% | 1.04% | vco |
| Kvi, Kvp at the preset (MHz/V) | 1181, 323 | 1282, 367 | 1070, 295 | model |
| supply pushing with vtune_p following vdd/2 (MHz/V) | -1294 | -1521 | -1148 | vco |
| filter: DC resistance at vtune_p, impedance at 3.5 MHz with the pumps idle | 1483, 1461 Ω | 1657, 1621 Ω | 1328, 1315 Ω | pfdcp |
| lock-window flag's window, least offset that sets it | 150 ps | 212.5 ps | 112.5 ps | pfdcp |
| integral pump UP/DN difference, at the lock point and worst over 0.3 to 0.9 V | 0.55%, 1.25% | 0.24%, 1.98% | 0.77%, 1.50% | pfdcp |
| detector reset time, divider delay | 452, 592 ps | 645, 653 ps | 325, 353 ps | model |
| trimmed ip_code, product against 0.70 GHz (untrimmed at code 19) | 18, 100.4% (105.8%) | 14, 97.5% (129.0%) | 18, 96.4% (101.5%) | model |
| jitter by source: cpp, cpi, ref, div, out, vco, filter (ps), at ss only in CI | | 0.53, 0.47, 0.36, 0.19, 0.06, 0.07, 0.03 | | model |
| supply-ripple spur, 10 mV at fref, and the tank's peak deviation | -40.6 dBc, 8.4 MHz | -39.3 dBc, 10.0 MHz | -41.1 dBc, 7.7 MHz | pfdcp |
| far lane: lane-to-lane skew, worst phase, and power per lane | 4.59 ps, 5.78 mW | 5.64 ps, 5.10 mW | 3.47 ps, 6.13 mW | lanes |

### Clocks at both ends of the temperature range

The clock rows are read at both ends of the temperature range at each corner's supply, every clock
at vdd/2 and every differential pair at zero. These figures come from `signoff sim
signoff/akaquadclock.toml quadrature` and `lanes` with `--at temp=-40,125 --samples 0` at each
corner on commit 9988c6b (schematic converters, buffer pairs and lanes behind the extracted divider,
nominal sample).

| Point | Divider duty, spacing | Converter duty | Output duty | Output spacing, swing | fb_ratio | Far-lane duty | Far-lane spacing, swing |
|---|---|---|---|---|---|---|---|
| tt, -40 °C | 49.93 to 50.08%, 0.26 ps | 50.48 to 50.51% | 51.03 to 51.09% | 0.18 ps, 107.9% | 16 | 49.77 to 49.81% | 0.10 ps, 107.0% |
| tt, 125 °C | 49.86 to 50.02%, 0.28 ps | 50.26 to 50.33% | 50.72 to 50.82% | 0.24 ps, 105.3% | 16 | 49.24 to 49.36% | 0.17 ps, 104.3% |
| ss, -40 °C | 49.83 to 50.03%, 0.33 ps | 49.57 to 49.61% | 50.76 to 50.86% | 0.23 ps, 108.7% | 16 | 49.66 to 49.81% | 0.16 ps, 108.0% |
| ss, 125 °C | 49.72 to 49.93%, 0.51 ps | 49.41 to 49.46% | 50.26 to 50.39% | 0.30 ps, 104.7% | 16 | 48.63 to 48.91% | 0.34 ps, 103.2% |
| ff, -40 °C | 49.99 to 50.10%, 0.22 ps | 49.56 to 49.58% | 50.52 to 50.57% | 0.15 ps, 106.8% | 16 | 49.74 to 49.78% | 0.09 ps, 105.7% |
| ff, 125 °C | 49.95 to 50.08%, 0.25 ps | 49.70 to 49.76% | 50.35 to 50.41% | 0.20 ps, 104.9% | 16 | 49.30 to 49.37% | 0.13 ps, 103.8% |

The rows ask for 48 to 52% duty, 3 ps spacing, 90% swing and exactly 16 tap edges a feedback cycle.
Every clock row holds at the six points. The converters hold 49.41 to 50.51% on their own, the
outputs sit at 50.26 to 51.09% and the far lane at 48.63 to 49.81%, with at most 0.34 ps of spacing
error at the far lane.

The converter's first-stage PMOS runs from a copy of the bias current, and the NMOS biases itself to
carry it. An inverter held at its own trip point barely conducts at slow transistors, -40 °C and
1.14 V, while the set current keeps the first stage's gain at every corner. A second coupling
capacitor with a self-biased inverter brings its swing back to a trip point before the output
inverter (note "cml2cmos: a current-biased first stage for the cold slow end"). In a buffer pair the
two nodes of each stage must cross together, so a slow edge in one path is pulled along by the fast
edge in the other, and the error no longer builds up along the taper (note "phasebuf: a
complementary buffer pair for the cold slow corner"). Each stage is centred on its own, the pair
sitting 0.5 to 1.2 points above its input.

Over four mismatch samples at ss and -40 °C every lane output gets exactly one rising edge in every
cycle (row lanes_missed_cycles_cold). The far lane then runs at 46.4 to 53.2% with up to 12.3 ps of
spacing error, which is left to a lane correction (see "The lane drive").

![Tuning curves at tt](doc/plots/vco_tuning.png)

## Start-up and calibration

After reset the logic waits 1024 ctrl_clk cycles for the bias and then calibrates the loop gain at
the preset band with vtune_i held at vmid. The proportional pump is forced up and then down at
Ip/24 (0.040·Ip measured) for 2^14 ctrl_clk cycles each, and the fb4 counts give the difference D
and the sum S. Because Kvp of a fixed varactor goes as f³, we scale D by (2W/S)³ before comparing it
with the target register. ip_code is set by successive approximation from code 16, measuring
again at each step, until the scaled difference is within 7% of the target. If no code lands
inside that window, the search keeps the measured code nearest the target. The calibration current
keeps vtune_p inside the range where the pump's calibration currents stay within 2%, which the
`cal_margin` row holds at every corner.

The band search is then a binary search over band[2:0] with vi_hold set, 180-cycle windows after
23 cycles of settling, each compared with 180 counts less half a band step (the band_offset
register), so it ends on the band whose held frequency is nearest 32·fref. cp_en then closes the
loop, and lock is declared after 64 clean ctrl_clk cycles of the lock-window flag. Loss of lock
(the flag in 4 of 16 cycles) starts the band search again, not the calibration. Every wait has an
exit that sets cal_fail, and the loop is then left closed at the nearest setting with lock low.

The model gives the start-up time from reset to lock as 1187 µs at tt, 1161 µs at ss and 1214 µs at
ff (model bench of the CI run of commit 340196d, model). Almost all of it is calibration, about 292
µs a trial of the ip_code search. The lock-time row counts from the start of band search, which
takes three or four windows of 203 cycles, and lock follows 0.6 µs after cp_en.

## The logic

The fb4 counter counts both edges of fb4 in its own clock domain. Its gate goes in and its result
comes back through synchronisers and a handshake, so a window of M ctrl_clk cycles gives M counts
at 32·fref within two counts. The lock detector judges the sticky lock-window flag in slots of two
cycles, because lockwin_clr is a level clear on the flag's flip-flop.

| Module | Contents |
|---|---|
| pll_logic | top, reset synchroniser, manual overrides |
| pll_sequencer | start-up sequence, calibration search, band search, timeouts |
| bw_scale | serial divider for the (2W/S)³ scaling |
| fb4_counter | both-edge counter in the fb4 domain with its handshake |
| lock_detect | lock and loss-of-lock detector, also run alone in ngspice by the loop bench |
| pll_regs | register block |

Registers are written synchronously to ctrl_clk and read combinationally from reg_addr. The reset
values start and lock the PLL with no register write.

| Address | Register | Access | Bits | Reset |
|---|---|---|---|---|
| 0x0 | control | read, write | [0] restart (write 1, reads 0), [1] manual band, [2] manual code | 0x00 |
| 0x1 | status | read | [0] lock, [1] cal_fail, [7:4] state (0 bias, 1 cal up, 2 cal down, 3 cal scale, 4 band search, 5 closed, 6 locked, 7 failed) | 0x00 |
| 0x2 | fail_cause | read | [0] ip_code at 0 or 31, [1] target outside every band, [2] no lock after a second search, [3] no fb4 | 0x00 |
| 0x3 | band | read | [2:0] band in use | 0x04 |
| 0x4 | ip_code | read | [4:0] code in use | 0x10 |
| 0x5 | manual_band | read, write | [2:0] | 0x04 |
| 0x6 | manual_code | read, write | [4:0] | 0x13 |
| 0x7 | preset_band | read, write | [2:0] band for calibration | 0x04 |
| 0x8 | cal_target | read, write | [7:0] target difference in counts, 2·2^14·(0.70 GHz·0.0399)/7.2 GHz | 0x7F |
| 0x9 | cal_window | read, write | [3:0] e, W = 2^e cycles, clamped to 8..14 | 0x0E |
| 0xA | band_offset | read, write | [7:0] half a band step, in counts out of 180 | 0x01 |
| 0xB | count_low | read | last count [7:0] | 0x00 |
| 0xC | count_high | read | last count [15:8] | 0x00 |
| 0xD | cal_scaled | read | integer part of the last scaled difference, saturating at 255 | 0x00 |
| 0xE, 0xF | none | read | reads 0 | 0x00 |

`make logic-lint` runs Verilator's lint with every warning enabled on every module. `make
logic-synth` maps the logic to the kit's sg13g2 standard cells with Yosys (read_slang) and prints
the cell count: 2092 cells, 32,509 µm² of cell area at the typical corner.

The `logic` bench closes the logic around the loop model on the three corners' parameter files
(`tests/cases/model_{tt,ss,ff}.params`, written by `make model-params` from the `model` bench) and
runs the Icarus reset test (`benches/logic_reset.sh`), which counts every output bit that is X or Z
after reset, reg_rdata at all 16 addresses included. Its 16 cases are lock at tt, ss and ff at fref
220 and 230 MHz, a calibration that cannot succeed (target above the top band), no fb4, a band one
step off (by the offset register and by the forced band), a forced band that cannot hold, loss of
lock after a reference phase jump and relock, lock when cold then hold while the oscillator table
moves to 125 °C (at ff and ss), register writes and reads, and a reset in the middle of
calibration.

## The routed logic

`make flow` takes the logic through the stock OpenROAD flow (ORFS in `$FLOW_HOME`) for ihp-sg13g2
with `flow/run.sh`. Yosys reads `rtl/` with read_slang, and ORFS places, builds the clock trees,
routes and extracts the block into `build/flow`, from `flow/config.mk` and `flow/constraint.sdc`.
The script then runs the platform's KLayout DRC deck on the GDS, and times the routed block with
its extracted parasitics in two OpenROAD sessions, each with one corner loaded (`flow/timing.tcl`).

| Corner | Liberty |
|---|---|
| slow | sg13g2_stdcell_slow_1p08V_125C |
| fast | sg13g2_stdcell_fast_1p32V_m40C |

The flow repairs setup and hold at both corners in one session (CORNERS = slow fast, with a
margin of 0.1 ns on each). Every cell and net delay is derated by 5%, late paths up and early
paths down, and the clock uncertainty is 0.2 ns for setup and 0.05 ns for hold.

| Clock | Period | Reason |
|---|---|---|
| clk (ctrl_clk) | 8.696 ns | fref/2 at the highest fref, 230 MHz |
| fb4 | 15.61 ns | fvco/128 at 8.2 GHz, above the 8.051 GHz top of the highest band at ss in the CI runs, so a re-centred oscillator stays inside it |

The register ports have 2.0 ns of budget outside the block against the mean clock arrival. Paths
between the two clocks end on synchronisers, or carry the counts that the handshake holds steady,
so they are bounded with `set_max_delay -ignore_clock_latency` (4 ns into fb4, 8 ns back into clk)
and have no hold check. lockwin and rst_n are asynchronous and are bounded to 4 ns the same way.

A few settings differ from the platform's defaults. The clock trees have leaf clusters of 8 and
buffers every 100 µm, because the Liberty's fanout limit of 8 binds the clock nets too. The routing
tracks are laid on the cells' grid (0.48 µm by 0.42 µm on Metal1 to Metal5), the global router keeps
30% of every layer free, and the fill holds no decap cells. Timing is repaired only after the SDC
has been read again against the built tree (`flow/post_cts.tcl`). ABC maps for area, every cell gets
a site of room on each side, and the pins are placed on the top and bottom edges only (notes "flow:
a pin beside the power ring's via stacks" and "flow: CPU time of the flow bench").

The `flow` bench runs `flow/run.sh` and counts the detailed router's markers, the antenna violations
after routing and the KLayout markers together as violations. The deck's global density rules are
left out, because the block has no fill of its own and is filled with the chip (note "flow: density
markers of the flow's KLayout DRC"). Each slack is the worst of setup and hold at that corner. From
`signoff sim signoff/akaquadclock.toml flow` at commit 53f68f7 (routed layout with its extracted
parasitics):

| Figure | Value |
|---|---|
| violations (router, antenna, KLayout) | 0 (0, 0, 0) |
| slack_slow_ns (setup 1.921, hold 0.317) | 0.317 |
| slack_fast_ns (setup 3.611, hold 0.102) | 0.102 |
| cells after synthesis | 2600 |
| cells placed, without fill | 2761 (326 flip-flops, 143 clock buffers and inverters, 167 repair buffers) |
| cell area | 39,006 µm², 51% of the core |
| core | 278.9 µm × 275.9 µm, 76,954 µm² |
| die | 314.3 µm × 314.3 µm, 98,791 µm² |
| CPU time of the bench | 5.6 CPU-minutes (3.8 minutes wall) |

An earlier run of the same configuration, with the same slacks, took 6.9 CPU-minutes, so the time
moves with the machine's load. The flow's own `make lvs` fails as installed: the platform names no
LVS deck, so it compares nothing and only writes "LVS not supported on this platform". Sign-off does
not need it, and the flow leaves it out.

## The loop model

`build/bin/pllmodel` (`model/README.md` gives its equations) runs the Verilated logic against the
analog part measured at each corner by the `model` bench. The analog part is the reference and
divider edges, a tri-state detector with its reset time and lock-window flag, both pumps from their
tables with mismatch and compliance clipping, the calibration mode's currents and clipping, and the
filter solved in closed form between events. It starts the PLL from reset, calibrates, searches the
band and locks, and reports the lock time from the start of band search (worst of eight
fixed-seed start phases) and the start-up time from reset. It then linearises the loop at every
band that can hold 32·fref to give bandwidth and peaking, with half a reference period of detector
delay.

The `model` bench measures at the corner, through the corner's models and the project's netlist:
the filter from an .ac of cpfilter with the pumps on its nodes (Rp and Cp fitted at 3.5 MHz, and the
impedance itself), the pump tables from DC sweeps of every code, the detector's reset time and the
skew of its two inputs from one transient through 50 Ω, the oscillator table from two staircase
transients of the oscillator loaded by its divider (each flat read by fitting its settling tail),
the divider delay from one run of the phase-0 path, and the noise records. `make model-params`
also measures the bands that hold 32·fref at the other temperature extreme and writes the three
corners' files to `tests/cases/` for the logic bench.

### Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter row
is an estimate from simulated sensitivities and device noise, with the reference taken as clean.
`benches/noise.sh` writes the noise records at each corner, and the model shapes each source by its
transfer function and integrates it from 10 kHz to 100 MHz at 3.6 GHz.

| Source | Simulation |
|---|---|
| oscillator | 24 kicks of ±10 fC in one transient of the oscillator loaded by its divider give the impulse sensitivity function (A. Hajimiri and T. H. Lee, "A General Theory of Phase Noise in Electrical Oscillators"), and .noise at eight frozen points of the cycle gives the noise current into the tank |
| pumps | .noise of both pumps held on at the lock point, times the on-time duty of the reset path |
| filter | .noise at vtune_p from the filter's own resistors |
| reference path and detector, tspc16, output path | each stage frozen at its own crossing; the noise on its output over its transition time, divided by the slew, gives its variance per edge |

Each edge stage counts only the devices on its own output. Near DC all tank noise is taken as
modulated alike over the cycle, so the 1/f³ region is uncertain by several dB, well inside the loop
bandwidth where it matters little. The output path ahead of the divider tap is inside the loop but
is taken unfiltered (note "noise: edge-time jitter of the dividers and the output path").

![Phase noise by source at ss](doc/plots/phase_noise.png)

## The transistor loop

CI signs off the loop in the two-run form that the specification allows where one run would pass
30 minutes a corner. The whole transistor PLL costs about 5,600 to 6,400 CPU seconds per simulated
µs on the stock ngspice 45 build, and lock needs 0.57 to 0.65 µs after cp_en, so a single run would
take over an hour a corner. The `loop` bench runs four steps at each corner and prints
`locked = 1` only when both runs pass.

1. Model. The bench first runs the model bench's own measurements and the loop model
   (`benches/model_lib.sh`) and prints their figures with the prefix `model_`. The model's band
   search on the measured oscillator table gives the preset band and the vtune_i of 32·fref in it,
   and its calibration gives ip_code. Both runs below start from that state.
2. Settling run (figures `behavioural_*`). refbuf, pfd, cpp, cpi, cpfilter and bias are the
   transistor subcircuits of the netlist, and only the oscillator and the dividers are behavioural.
   The oscillator is the measured table f(vtune_i, vtune_p) of the preset band, interpolated
   bilinearly and integrated into the feedback phase. The feedback edge leaves the behavioural chain
   the measured divider delay after the tank phase, less the delay of its real driver (a kit
   inverter and the output stage of tspc16), and reaches the detector through that driver with
   presc4 as its load. The reference comes through 50 Ω and refbuf. The run starts 200 ps off and
   lasts 170 reference cycles. The logic's lock detector (`rtl/lock_detect.sv` in Icarus through
   d_cosim, behind `benches/lock_detect_wrap.sv`) is clocked by refbuf's ctrl_clk, reads the
   detector's lockwin and drives its lockwin_clr. The run passes when the detector declares lock
   and holds it to the end with no slipped cycle.
3. Transistor run (figures `check_*`). The whole PLL of `circuits/akaquadclock.sp`, every analog
   block as transistors, runs open for 14.2 reference cycles with vtune_i held by a bench switch.
   The swing of the starting oscillator would otherwise pump about 6 mV into vtune_i through the
   varactors, and its gate bias network takes eight to ten cycles to settle. The run stops after
   11 cycles and again three cycles later to read the feedback period, and moves the held level
   until the oscillator runs at 32·fref (`check_trim_*`, `check_hold_level_v`). It then lines the reference up with the feedback edge
   at the detector, and closes the loop and releases the hold 1.5 cycles later. Two
   cycles after cp_en the reference steps 100 ps later, and the run goes on until two cycles past
   the model's zero crossing (28 to 32 cycles). A kit buffer from ctrl_clk clears the lock-window
   flag every other cycle. The run passes with exactly one feedback edge for each reference edge,
   a first peak of the step's sign, a zero crossing inside the run, and no flag raised once the
   error is inside half the step.
4. Comparison. Both step runs start at the loop's rest point. The model starts at the vtune_i at
   which it rests after 2000 closed cycles from the preset (`rest_vtune_i`), because the
   proportional pump's UP and DN mismatch moves vtune_p once the loop closes, and the integral path
   takes that back only over hundreds of cycles. The transistor run starts from the same level
   and trims it as above, because the two-point oscillator table near vmid is only good to a few
   MHz, which is a standing error of several picoseconds (note "loop: step runs start at the
   loop's rest point"). `pllmodel step` then takes the same step after the same two cycles.
   `model_error_pct` is the largest difference of the two responses over the transistor run, as a
   share of the step, where each response is the phase error less that run's own error just
   before the step. The static phase error is held by its own row.

The pumps keep their sources biased while the loop is open, and the detector is held in reset until
cp_en, so closing the loop does not disturb vtune_p (note "Pumps: closing the loop kicked vtune_p").

The phase error is the feedback edge less the reference edge at the detector's inputs, so a
positive step first reads -100 ps.

The figures of the loop bench in the release run of commit a39248a, with the single phase buffers
and the earlier pump (schematic with the extracted divider, and model where named; CPU seconds are
those of the single runs, with eight runs at a time on this machine). The CI run named under
"Results" locked at every corner with model_agreement at 13.5, 11.6 and 15.7% at tt, ss and ff.

| Loop bench figure | tt | ss | ff |
|---|---|---|---|
| model: preset band, vtune_i, trimmed ip_code | 4, 0.637 V, 18 | 3, 0.604 V, 16 | 5, 0.661 V, 20 |
| model: rest point vtune_i | 0.6370 V | 0.6019 V | 0.6619 V |
| settling run: locked, slips, losses of lock | 1, 0, 0 | 1, 0, 0 | 1, 0, 0 |
| settling run: lock declared after cp_en | 0.598 µs | 0.568 µs | 0.630 µs |
| settling run: error over its last 20 cycles | +24.1 ps | +30.5 ps | +14.5 ps |
| transistor run: trim readings, trimmed hold level | +0.10, +0.01 MHz, 0.6369 V | -0.13, +0.15 MHz, 0.6020 V | -0.91, +0.05 MHz, 0.6627 V |
| transistor run: reference and feedback edges after cp_en, slips | 33, 33, 0 | 34, 34, 0 | 31, 31, 0 |
| transistor run: error before the step, first peak | +0.8 ps, -98.6 ps | +0.6 ps, -99.2 ps | +1.7 ps, -97.3 ps |
| transistor run: zero crossing, model's zero crossing (cycles after the step) | 18 (28) | 19 (28) | 16 (26) |
| transistor run: cycle inside 50 ps, flags after it | 7, 0 | 8, 0 | 6, 0 |
| model_error_pct, at cycle | 14.6%, 29 | 10.7%, 29 | 16.9%, 25 |
| locked | 1 | 1 | 1 |
| CPU s: model part, settling run, transistor run | 141, 478, 1061 | 136, 458, 942 | 143, 475, 1001 |

The transistors cross zero earlier than the model at every corner. The settling run, with the
transistor detector and pumps, ends at +15 to +31 ps and is still rising by about 0.1 ps a cycle,
while the model's DC pump tables rest within a picosecond of zero. The transistors drift the same
way after the step, so the largest difference to the model falls at the end of the run. pfdcp,
with the pump outputs held at the lock point, reads a static phase of 7.1 ps at tt. Why the closed
loop rests so much further out is not yet understood. The trim after eleven open cycles came in
after the CI run of commit e999d4f missed lock_corners at ss, where the first trim had read the
oscillator's start-up (note "loop: step runs start at the loop's rest point").

![Phase step at tt](doc/plots/phase_step.png)

The plot is the tt run above (`make plot-step` on its run folder).

The settled error of the settling run is the static phase error of the transistor detector and
pumps, because the behavioural oscillator and dividers carry no offset of their own. It lies well
inside the lock-window flag, so lock is declared.

The single-run form is kept as the `loop_long` bench (`make loop-long`), outside CI. It takes the
preset of `benches/preset.sh`, starts the whole transistor PLL 200 ps off and closes it for 1.2 µs
with the logic's lock detector in the run. `signoff sim signoff/akaquadclock.toml loop_long --corner
tt --samples 0 -j 1` ran it on commit e999d4f, beside other simulations on the machine (schematic,
extracted qdiv). Its circuits differ from the present ones in the converters (two self-biased
inverters with a 5 µm second-stage PMOS there), in the four single phase buffers that the buffer
pairs replaced, and in the proportional pump's mirror chain and calibration stacks. It took 200 CPU-minutes (9,740 CPU seconds
per simulated µs). The loop started in band 3 at vtune_i = 0.560 V, came within 50 ps of the
reference 0.069 µs after cp_en and stayed there, and the logic's lock detector declared lock 0.602
µs after cp_en and never lost it. Both sides gave 270 edges with no slip, and the run ended at +18.3
ps, the same standing offset that the settling run of the loop bench shows.

![Lock transient at tt](doc/plots/lock_transient.png)


## The drawn divider

The quadrature divider is the one drawn block. `layout/qdiv.py` places the kit's PCells and draws
every wire and via itself. The latches sit in the middle, the I path to the left and the Q path to
the right as its mirror image, each pair interleaved about a common centroid (note "qdiv layout").
`make layout` writes build/gds/qdiv.gds. `make extracted` takes Magic's netlist of it through
`signoff extract` and merges the parallel fingers of each device into one kit device with m set
(note "qdiv: simulating the extracted divider at the speed of the schematic"), which is the same
circuit and simulates about five times faster. Every bench of the PLL that holds qdiv (vco,
vco_hold, divider, quadrature, lanes, pfdcp, top, model, loop) simulates that netlist, and every
other block is still its schematic. signoff/qdiv.toml signs the block off alone: DRC, LVS, and
qdiv_fmax on the extracted netlist, with a planted layout fault (one clock finger on the wrong
phase) that LVS must refuse.

![qdiv layout](doc/plots/qdiv_layout.png)

The block is 112.8 by 102.6 µm (11,576 µm²). Before drawing, the divider was resized for wire
estimates of 15 fF on each latch output and 5 fF on tails and clock gates, and its tails were moved
to a replica bias so that the swing holds at the cold and low-resistance crossings (note "qdiv:
sizes for drawn wire loads"). The drawn latch outputs came out at 22 to 24 fF and the tails and
clock gates at 23 to 49 fF, so the first extracted divider reached only 8.2 GHz at ss and lost the
quadrature row (3.87 ps in one sample). Faster latch edges (3.7 mA tails, 182 Ω loads) and longer
first-stage input pairs mended both (note "qdiv: quadrature spacing of the drawn divider").

The divider on its own testbench, before and after drawing. The first column is the resize for wire
estimates (runs of `signoff sim` at commit e1b50f2, note "qdiv: sizes for drawn wire loads"), the
second the drawn sizes on the bare schematic, which has no wire loads once the block is drawn
(`signoff sim signoff/qdiv.toml divider --schematic` and the quadrature bench with `--schematic` at
commit 64a15e8), and the third the extracted layout (`signoff run signoff/qdiv.toml` and the
quadrature bench of the PLL at commit 70a9e89).

| Figure | Schematic, wire estimates | Schematic, drawn sizes | Extracted layout |
|---|---|---|---|
| divider fmax at tt / ss / ff (GHz) | 11.00 / 9.10 / 12.00 | 11.90 / 10.30 / not measured | 9.99 / 8.49 / 10.79 |
| low end of the divide-by-two span at tt / ss / ff (GHz) | 4.00 / 4.50 / 4.25 | 5.50 / 5.25 / 6.50 | 4.75 / 4.50 / 5.50 |
| quadrature spacing, worst of 10 samples at tt (ps) | 2.47 | 1.54 | 1.30 |
| duty cycle over those samples (%) | 48.66 to 50.59 | 49.20 to 50.31 | 49.38 to 50.33 |
| supply current at tt (mA) | 9.34 | 11.14 | 11.1 |

The bare schematic is faster than the drawn block, and at ff it races under the 300 mV drive up to
6.25 GHz, so the bench, which then read fmax from 6.0 GHz up, printed none there. The drawn block
divides from 5.5 GHz at ff.

## The lane drive

The four phases leave the buffer pairs on a spine that runs past four receive lanes at 150 µm
pitch (`circuits/lanedrive.sp`). Each phase has its own spine driver, a 24/44 µm inverter one lane
pitch before lane 1, so the far lane sits 600 µm down a Metal4 line 1 µm wide between grounded
shields (`circuits/spineseg.sp`, 4.4 Ω and 8.3 fF every 50 µm at typical, three pi sections a
segment). The driver inverts, so the line fed from ck0 carries phase 180. Because the buffer pairs
hold their outputs near 50%, the driver no longer cancels an imbalance of the stage before it. It
is centred on its own, and its wide PMOS keeps the lines at 48.2 to 49.7% behind an ideal 50%
input at every corner. In each lane a buffer pair (`circuits/lanebuf.sp`) takes each complementary
pair of lines (0 and 180, 90 and 270) into the lane's four 100 fF samplers. Its first stage is
6/12 µm, so the middle nodes swing fully at ss and 125 °C, and a 3/6 µm cross-coupled pair between
them pulls each rising edge onto the opposite falling edge, which takes out most of what is left
of the duty error. The 16/26 µm output stage centres the far lane between the two temperature ends
of ss. The sizes were found on a reduced deck driven by ideal 50% pulses and then set behind the
buffer pairs (note "lanedrive: centred for a 50% input"). The wire capacitance is the kit's
cparasitic, so it follows the corner's cap setting (0.9, 1.0 and 1.1 times typical at ff, tt and
ss, printed as `wire_cap_scale`).

The lanes carry no trims. A duty and skew trim in every lane, with its own detectors and a
calibration in the logic, was built twice and not landed. The first comparators could not follow
the calibration's steps (note "lanedrive: trim, detector and calibration of each lane"). The
second build, with faster comparators and 5-bit trims, brought the ten tt samples to 1.06 to
3.55 ps and 49.00 to 51.78%, but its trims stopped the lane buffers at ss and raised the lane
power from 5.8 to 8.9 mW at tt (note "lanedrive: resistor-loaded comparators, full-swing detectors
and 5-bit trims"). The register map has no lane registers.

The `lanes` bench feeds the drive as the quadrature bench feeds the divider, with the same source
into the extracted divider, the converters and the buffer pairs, then the spine and the four lanes.
It runs the source at 32 times the corner's fref (7.2 GHz at tt, 7.36 GHz at ss and 7.04 GHz at ff).
The figures below come from the CI run of commit 340196d, with the schematic lanes behind the
extracted divider. The spacing error is read on the rising edges of the four far-lane phases in
turn, which is what a sampler sees. The differential figure is read on the crossings of the two
complementary pairs, as the quadrature bench reads the divider.

| Far lane | tt | ss | ff | tt, 10 mismatch samples | Row |
|---|---|---|---|---|---|
| spacing error, rising edges (ps) | 0.123 | 0.341 | 0.086 | 1.52 to 8.70 | at most 3 |
| spacing error, differential (ps) | 0.143 | 0.389 | 0.098 | 0.95 to 10.24 | printed |
| duty cycle over the four phases (%) | 49.59 to 49.65 | 48.63 to 48.91 | 49.74 to 49.78 | 46.58 to 52.71 | 48 to 52 |
| lane-to-lane skew, worst phase (ps) | 4.59 | 5.64 | 3.47 | 5.63 to 7.85 | printed |
| power per lane (mW) | 5.78 | 5.10 | 6.13 | 5.77 to 5.79 | printed |
| spacing drift between the last two windows (ps) | 0.0003 | 0.003 | 0.0006 | 0.00001 to 0.0033 | at most 0.02 |
| cycles of any lane output without one rising edge | 0 | 0 | 0 | 0 at ss and -40 °C over four samples | 0 |

The rows hold at tt, ss and ff and miss over mismatch, where 7 of the ten samples are over 3 ps and
4 of the 40 duty figures lie outside 48 to 52%. They stand in `signoff/pending`. Every
minimum-length stage after the divider adds its own delay spread, and the converters alone give up
to 4.0 ps, more than the budget that ten samples under 3 ps allow (notes "lanedrive: quadrature and
duty over mismatch" and "cml2cmos: a current-biased first stage for the cold slow end"). The skew is
the spread of each phase's mean rising edge over the four lanes, and at the nominal corners nearly
all of it is the spine's RC. The power per lane is the supply of one lane's four buffers with their
four samplers at 3.6 GHz. It leaves out the spine drivers and the spine, which hang on the PLL's
supply. The power row of the specification counts the PLL with its two buffer pairs, each phase into
100 fF, as the specification asks, and the lane power is given here beside it. A run of 120 input
cycles took 38 CPU seconds on average in the CI run (874 s for 23 runs).

## Corner crossings

Before the corners count as closed, `make crossings` runs each block's shortest testbench at six
crossings that the specification's ranges allow (`crossings/akaquadclock.toml`, outside CI): ss at
-40 °C, ff at 125 °C and 1.14 V, ss and ff with the resistors and capacitors at the opposite
extreme, tt at -40 °C and 1.14 V, and ff at 125 °C and 1.26 V. The quadrature and lanes benches run
at both temperature ends there, as their rows do. The results, the pass criteria and the CPU time
are in the document "Crossing corners", whose table names the one clean commit that it was run on.

The last sweep ran on commit 53d6223, with the buffer pairs, the centred lane drive, the
gate-switched pump and the lanes bench reading one window later (72 runs, 12,757 CPU seconds,
schematic with the extracted divider). bias, refbuf, presc4, the buffer pairs (their own
testbench) and tspc16 work at all six crossings. The quadrature bench meets every clock row at all
six: the outputs read 49.3 to 51.2% with spacing errors of 0.73 ps or less and 16 tap edges a
feedback cycle, 49.3 to 50.6% at ss and -40 °C where the single buffers gave 30%. The top bench
locks at every crossing (23.1 mW at ss and -40 °C, no slip), and the far lane holds its duty,
spacing, swing and settling at all six, with bcs passives at ss and -40 °C included (48.9 to 50.9%,
104.8% swing). At ss and -40 °C its drift between the last two windows is now 0.006 ps, where it
was 0.023 ps before the bench read one window later (note "lanes: reading a settled far lane at
ss, -40 C and 1.14 V"). pfdcp runs to its end everywhere and its calibration margin holds. The
oscillator covers the range at all six, with hold margins of 1.5 to 27.5%.

The converters, the quadrature bench and the lanes were run again at the six crossings on commit
f77fa3f, after the converter changed (schematic with the extracted divider, nominal sample): the converters give 49.4 to 50.6%, the outputs 50.2 to 51.2%
and the far lane 48.6 to 50.3% with at most 0.73 ps of spacing error (note "cml2cmos: a
current-biased first stage for the cold slow end").

Two cases are still open. The divider's span starts at 6.49 GHz at ff, 125 °C and 1.26 V, over
the project's 6.4 GHz row but under the lowest band's 6.594 GHz. Four times the divider's bias
current mended it but cut the divider's swing, so it was not landed (note "qdiv: racing at low
input frequency"). The detector deck's abort at tt, -40 °C and 1.14 V was not seen again. At ff,
125 °C and 1.26 V the top bench draws 41.9 mW in lock, over the 36 mW that the specification holds
at tt only. The rows that
stand open in CI (supply pushing and ripple, the eight-phase power) also show at every crossing.
Each open case stands in `signoff/pending`.

## Running it

The machine needs ngspice 45, CMake, a C++17 compiler, Verilator, Icarus Verilog, Yosys with
read_slang, KLayout, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME`, the IHP SG13G2 PDK
under `$PDK_ROOT`, and `signoff`, the project's sign-off tool, which runs Magic and Netgen for the
extraction and LVS of the drawn divider.
`signoff run` judges every row of the specification, and its last line decides: only `SIGNOFF
PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`
with its reason.

Set up (builds the measurement tool and the loop model) and run the main job, the closed loop at
typical:

```
make tools
make loop
```

Run the tests (the ctest cases of the measurement tool and the model, the layout of qdiv and its
extracted netlist, then `signoff run` on every configuration in `signoff/` with its CPU time, then
the list of open items, and last a table of each bench's CPU seconds):

```
make test
```

`.ci/run` installs the Debian packages that the build uses and then calls `make test`. During the
sign-off, `scripts/ngspice-timed` stands first on PATH as `ngspice`, so every simulation that
signoff starts runs under /usr/bin/time and leaves its CPU seconds in `ngspice.time` in its run
folder, and `scripts/cpu_table.sh` sums them by bench and by fault.

The clean-clone run of `.ci/run` on commit 340196d on this machine's 8 cores took 228.1
CPU-minutes and 39.8 minutes for `signoff run signoff/akaquadclock.toml` and 5.1 CPU-minutes and
1.8 minutes for `signoff run signoff/qdiv.toml`, and exited 0. The main sign-off is over the 200
CPU-minutes that the project must stay under and the 30 minutes that it aims at, and that item
stands in `signoff/pending`. ngspice took 13,072 CPU seconds of it, the loop bench 5,445, pfdcp
1,780, vco_hold 1,467, lanes 874 and quadrature 628.

Two changes cut the CI run's CPU time since the CI run of commit 08b0613. The loop bench writes its
own copy of the top level, in which the blocks that only drive outputs keep only the load that they
put on the loop: the Q buffer pair keeps its first two stages, tspc16 loses its three tap dummies
and presc4 keeps its input flip-flop. That takes about a fifth off the bench with the same iteration
count and the same figures within 0.2 ps (note "CI run: CPU time per bench"). The three simulated
faults are judged on rows of the typical corner alone (vco_overlap_typical, peaking_typical and
lanes_spacing_typical, which read the same figures as vco_overlap, peaking and lanes_spacing), so a
fault run repeats one run of its bench instead of three. ngspice's CPU time grows with the machine's
load: the loop bench's settling run at tt took 239 CPU seconds at commit a503d74, 478 in the release
run of commit a39248a and 284 in the CI run of commit 164f430, and the same settling deck took 3.8
ms an iteration at a load of 8 to 15 against 1.7 ms at a load of 8 to 10 (the notes on the CPU time
of each bench). The CI run of commit 08b0613 took 217.1 CPU-minutes and 64.3 minutes for the main
sign-off beside other simulations, and that of commit 7a408e5 259.3 CPU-minutes and 45.9 minutes
alone on the machine. The clean-clone run of commit 1f113f2, also alone, took 202.5 CPU-minutes
and 34.7 minutes for the main sign-off, over both bounds, although nothing in it had grown but the
lanes bench's last window. Every bench's wall time was 10 to 28% longer than in the run of
commit f7e9607 (163.7 CPU-minutes, 27.6 minutes), and the crossing sweep ran 11% longer, so the
machine itself was slower. The lanes bench now takes its steps at a hundredth of the 3.6 GHz
period, which halves its CPU time, and the run of commit ebfc858 still took 206.5 CPU-minutes and
36.8 minutes, with every other bench slower again. The run of commit d0be7eb, with the same decks
an hour later, took 176.1 CPU-minutes and 31.0 minutes (note "CI run: CPU time per bench"). The clean-clone run of commit 2094011, with the decks of commit 0cd6947,
took 255.2 CPU-minutes and 44.4 minutes for the main sign-off, against 186.9 and 32.4 for 0cd6947
the same morning, and its per-bench table is in that note. That is over the 200 CPU-minutes, and
the row ci-cpu stands in `signoff/pending` until the benches are cut.

Other targets:

| Target | What it does |
|---|---|
| `make layout`, `make extracted`, `make plot-layout` | the GDS of qdiv into build/gds, its extracted netlist with merged fingers into build/extracted, the layout picture |
| `make logic-lint`, `make logic-synth`, `make logic-reset` | Verilator lint, Yosys mapping with the cell count, the Icarus reset test |
| `make flow` | the logic through the stock OpenROAD flow into build/flow, with the slacks at each corner |
| `make model-params` | the model bench at tt, ss and ff, with the other temperature, into `tests/cases/model_*.params` |
| `make crossings` | each block's shortest testbench at the six crossings (11,757 CPU seconds in the last sweep) |
| `make loop-long` | the single-run loop at tt |
| `make loop-behavioural` | the first all-behavioural loop with the first-cut budget values |
| `make plots` | the tuning curves and the phase noise by source from `tests/cases/model_*.params`, or from a run folder's `model.params` given as `TUNING_PARAMS` and `JITTER_PARAMS` (the committed plots come from the release run of commit a39248a); `make plot-step` draws the phase step of the last `make loop`, `make plot-lock` the lock transient of `make loop-long` (gnuplot) |

`benches/blocks_*.sp` are the block checks of bias, the buffer pair (`blocks_phasebuf`), tspc16,
presc4 and refbuf, and `noise_check` runs the noise records alone. No row reads them, so
`signoff run` skips them, and they are run with `signoff sim` (for example `signoff sim
signoff/akaquadclock.toml blocks_tspc16 --corner ss`).


## Blocks

| Block | Circuit |
|---|---|
| bias | Beta multiplier with an rppd resistor and a start-up branch that turns off once running; five 50 µA PMOS outputs, each into a diode of the block it feeds |
| coil | Pi model of the tank coil: 0.98 nH with 4.03 Ω in series (Q of 11 at 7.2 GHz) and 15 fF to ground at each end. Its L, R and C are the only ideal elements of the design |
| vco | Complementary cross-coupled LC with an NMOS tail mirrored 1:60, the NMOS gates AC-coupled for the cold start. A 3-bit bank of cap_cmim (30, 60 and 120 fF a side, a step of 1.0 to 1.5%) with NMOS switches, where a set bit lowers the frequency. The main (48 cells a side) and proportional (13 cells) varactors are arrays of lv NMOS cells (rfmode=1), AC-coupled through 2.0 pF and biased at 1.16 V, for Kvi near 1.2 GHz/V and Kvp near 330 MHz/V at the target |
| qdiv | The static divider with quadrature outputs of C. Kromer et al., "A 40-GHz Static Frequency Divider With Quadrature Outputs in 80-nm CMOS" (Sections II and III), without inductors: two CML latches with 182 Ω rppd loads in a toggle loop, the clock AC-coupled through 490 fF with its common mode at 0.76 of the supply, and a two-stage CML amplifier on each of I and Q, every tail biased from a replica of the output stage that holds 0.42 of the supply across its load (note "qdiv: sizes for drawn wire loads"). It is the one drawn block (`layout/qdiv.py`) |
| cml2cmos | Coupling capacitors into an inverter whose PMOS runs from a copy of ib, a second coupling capacitor into a self-biased inverter, then an output inverter, one for I and one for Q |
| phasepair | Two complementary buffer pairs, I for ck0 and ck180 and Q for ck90 and ck270. Each path is a four-stage inverter taper (2/3, 4/6, 8/12 and 16/24 µm N/P at 0.13 µm) into its 100 fF sampler, and at the first three stages the two paths are tied by cross-coupled inverters a quarter of the stage's size, so the two nodes of a stage cross together. Both paths carry a tap inverter off the third stage, so they see the same load |
| tspc16 | Four TSPC divide-by-two stages clocked from the phase-0 tap, with copies of the first stage on the other three taps |
| presc4 | Two kit flip-flops in ripple toggle |
| refbuf | Kit delay gate and buffer to the detector, and a kit flip-flop toggling at half the reference for ctrl_clk |
| pfd | Two kit flip-flops with a NAND reset path. The lock-window flag samples UP xor DN with a copy delayed by a kit delay gate and two inverters, so the window tracks the corner, and holds until lockwin_clr |
| cpp | Current-steering pump with a dummy branch. ip_code sets Ip from about 0.5 to 3.0 mA through five cascaded mirrors of 4 µm long devices, each multiplying by 6^(2^k/31) when bit k is set. The extra segment of a bit shares the drain of its base segment and is switched at its gate, so no switch sits in the current path. cal_up and cal_dn force Ip/24 from stacks of unit devices, eight levels on the UP side and fourteen on the DN side, whose gates come from diode stacks of their own at about a third of the density of the UP and DN sources. The DN switch works as a cascode, biased by a stack of eleven unit devices, and itrim feeds Ip/100 to cpi |
| cpi | Ip/100 from itrim, every source cascoded with the reference at the outputs' drain voltages, and a dump node held at vtune_i by two five-transistor followers |
| cpfilter | Rp as two 3 kΩ rppd from vtune_p to vdd and to vss (1.5 kΩ to vdd/2, 0.24 mW) with Cp of 5.0 pF, Ci of 12.2 pF on vtune_i, and a transmission gate that ties vtune_i to vmid when vi_hold is set |
| lanedrive | Per phase a 24/44 µm spine driver and a 600 µm Metal4 line with a tap at each of four lanes, and in each lane two lanebuf pairs |
| lanebuf | Two 6/12 µm inverters into 16/26 µm output stages for a complementary pair of phases, with a 3/6 µm cross-coupled pair between the middle nodes |
| spineseg | 150 µm of shielded Metal4 line as three pi sections, cparasitic for the capacitance and plain resistors that copy the kit's Rparasitic |

Sizes and the reason for each are given beside every device in its file. `doc/notes/` keeps each
design failure met on the way, with its cause and fix, and `doc/design_review.rst` keeps the reviews
of the plan, of the first transistor loop and of the built specification.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a block, and the top level |
| `rtl/` | the logic, one SystemVerilog module a file |
| `model/` | `pllmodel`, the event-driven loop model around the Verilated logic |
| `layout/` | the KLayout scripts of the drawn blocks, run by `make layout` |
| `benches/` | ngspice decks, the command benches that run them, and the logic's testbenches |
| `measure/` | `pllmeas`, the C++ measurement tool (edges, frequency, quadrature spacing, duty, lock decision, spur, band tables, hold margin, staircases, ISF and phase noise, area) |
| `tests/` | ctest cases for `pllmeas` and `pllmodel` on synthetic inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `crossings/` | the configuration and scripts of the corner crossings, outside CI |
| `doc/` | design review, crossings, design notes, plots (drawn by `make plots` with `scripts/`) |
| `scripts/` | plot scripts for gnuplot |
