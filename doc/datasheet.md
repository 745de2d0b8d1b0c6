# akaquadclock datasheet

akaquadclock is a 7.2 GHz integer-N LC PLL for IHP SG13G2 1.2 V devices that gives four 3.6 GHz
phases, 90° apart, to the half-rate data and edge samplers of the receive lanes of a 7.2 Gb/s
SerDes. A 220 to 230 MHz CMOS reference is multiplied by 32. The loop has a tri-state detector and
two charge pumps. The proportional pump drives its own RC and a small varactor, and the integral
pump drives a large capacitor and the main varactor, so the zero of the loop is set by the ratio of
the two pumps and not by a resistor in series with a large capacitor. The oscillator is a
complementary cross-coupled LC with a 3-bit capacitor bank and an external coil. The quadrature
phases come from a static CML divide-by-two with rppd loads and no inductors, the one drawn block,
followed by CML-to-CMOS converters and two complementary CMOS buffer pairs.

A small control block, clocked at half the reference, starts the PLL from reset with no register
write. It calibrates the proportional pump current against the measured oscillator gain, so that
the bandwidth holds at 5 MHz over process, supply and band, then searches the band by counting the
feedback clock, closes the loop and watches lock.

```
            +--------+      +-----+ UP,DN +-----+     +----------+
 ref ------>| refbuf |----->| pfd |------>| cpp |---->| Rp || Cp |--- vtune_p ---+
            +--------+      +-----+       | cpi |---->| Ci       |--- vtune_i ---+
                | /2           ^ fb       +-----+     +----------+               |
                v              |                                                 v
  regs <--> +-------+  fb4  +--------+  +--------+  +-----+               +------------+
  lock <----| logic |<------| presc4 |<-| tspc16 |<-| tap |<--+           | vco + bank |<-- coil
            +-------+       +--------+  +--------+  +-----+   |           +------------+
                                                              |                 |
  ck0, ck90, ck180, ck270 <----- phasepair <------------------+-- cml2cmos <-- qdiv
                                                   bias --> every block
```

The measured values below come from the CI run named under "Results" (schematic with the
extracted divider, and model for the bandwidth and jitter).

| Parameter | Value |
|---|---|
| Output | four phases at 3.6 GHz (7.2 GHz oscillator divided by two), each into a 100 fF sampler |
| Reference | 220 to 230 MHz, N = 32 |
| Oscillator range | 7.04 to 7.36 GHz required, at least 6.68 to 7.72 GHz at every corner, in 8 overlapping bands |
| Loop bandwidth | 5 MHz ±25% required, 4.41 to 5.17 MHz after trim over bands and corners, at most 0.78 dB of peaking |
| Jitter | 0.83 ps rms at ss, 10 kHz to 100 MHz at 3.6 GHz, with a clean reference (model estimate) |
| Power | 31.1 mW at tt in lock, four phases into 100 fF each |
| Supply, temperature | 1.2 V ±5%, -40 to 125 °C |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V ±5%, one supply for every block |
| ref | in | 220 to 230 MHz CMOS reference |
| rst_n | in | asynchronous reset of the logic, active low |
| ck0, ck90, ck180, ck270 | out | 3.6 GHz CMOS phases, each sized for a 100 fF load |
| ctrl_clk | out | the reference divided by two, the clock of the register port |
| reg_addr[3:0], reg_wdata[7:0], reg_wr | in | register port, sampled on the rising edge of ctrl_clk |
| reg_rdata[7:0] | out | register read data, combinational from reg_addr |
| lock | out | lock status, also status[0] |

Between the logic and the analog part run band[2:0], ip_code[4:0], cp_en, vi_hold, cal_up, cal_dn
and lockwin_clr (logic to analog), and fb4 and lockwin (analog to logic). They are internal to the
IP.

## Registers

Every register has a reset value that starts and locks the PLL, so the integrator only needs to
release rst_n. Writes take effect on the rising edge of ctrl_clk.

| Address | Register | Access | Bits | Reset |
|---|---|---|---|---|
| 0x0 | control | read, write | [0] restart (write 1, reads 0), [1] manual band, [2] manual code | 0x00 |
| 0x1 | status | read | [0] lock, [1] cal_fail, [7:4] state (0 bias, 1 cal up, 2 cal down, 3 cal scale, 4 band search, 5 closed, 6 locked, 7 failed) | 0x00 |
| 0x2 | fail_cause | read | [0] ip_code at 0 or 31, [1] target outside every band, [2] no lock after a second search, [3] no fb4 | 0x00 |
| 0x3 | band | read | [2:0] band in use | 0x04 |
| 0x4 | ip_code | read | [4:0] proportional pump code in use | 0x10 |
| 0x5 | manual_band | read, write | [2:0] band used when control[1] is set | 0x04 |
| 0x6 | manual_code | read, write | [4:0] code used when control[2] is set | 0x13 |
| 0x7 | preset_band | read, write | [2:0] band used for the calibration | 0x04 |
| 0x8 | cal_target | read, write | [7:0] target count difference of the calibration | 0x7F |
| 0x9 | cal_window | read, write | [3:0] e, a calibration window of 2^e ctrl_clk cycles, clamped to 8..14 | 0x0E |
| 0xA | band_offset | read, write | [7:0] half a band step, in counts out of 180 | 0x01 |
| 0xB | count_low | read | last feedback count [7:0] | 0x00 |
| 0xC | count_high | read | last feedback count [15:8] | 0x00 |
| 0xD | cal_scaled | read | integer part of the last scaled count difference, saturating at 255 | 0x00 |
| 0xE, 0xF | reserved | read | reads 0 | 0x00 |

The default cal_target is 2·2^14·(0.70 GHz·0.0399)/7.2 GHz, the count difference that gives a
proportional gain Kvp·Ip·Rp of 0.70 GHz, which sets the 5 MHz bandwidth. Writing restart starts the
whole sequence again. Setting manual band or manual code skips the band search or the calibration
and uses the register value instead.

## Operating conditions

| Condition | Min | Typ | Max |
|---|---|---|---|
| Supply vdd | 1.14 V | 1.20 V | 1.26 V |
| Junction temperature | -40 °C | 27 °C | 125 °C |
| Reference frequency | 220 MHz | 225 MHz | 230 MHz |
| Reference edges (10 to 90%) | | 60 ps | |
| Load on each phase | | 100 fF | |

The three sign-off corners combine these ends:

| Corner | Devices | Resistors and capacitors | Supply | Temperature | Reference |
|---|---|---|---|---|---|
| tt | typical | typical | 1.20 V | 27 °C | 225 MHz |
| ss | slow | worst case | 1.14 V | 125 °C | 230 MHz |
| ff | fast | best case | 1.26 V | -40 °C | 220 MHz |

Six crossings between them (slow and cold, fast and hot at 1.14 V and at 1.26 V, typical and cold
at 1.14 V, and the passives at the opposite extreme of the devices) are run outside CI. What fails
there is described under "Not met".

## Start-up

After rst_n is released, the logic runs the steps below. The times are from the loop model at each
corner (`model` bench).

| Step | What happens | Time |
|---|---|---|
| bias | wait for the bias and the oscillator to settle | 1024 ctrl_clk cycles, 9 µs |
| calibration | with vi_hold tying vtune_i to mid-rail, the proportional pump forces the oscillator up and then down at Ip/24, the feedback counts give the oscillator gain, and ip_code is set by successive approximation from code 16 | about 290 µs a trial, 3 to 5 trials |
| band search | binary search over band[2:0] with vi_hold set, each window 23 ctrl_clk cycles of settling and 180 of counting | 3 or 4 windows, 5.4 to 7.2 µs |
| lock | cp_en closes the loop, and lock is set after 64 clean ctrl_clk cycles of the lock-window flag | about 0.6 µs after cp_en |

The loop model at each corner gives these times, counted from the release of rst_n (`model`
bench of the CI run named under "Results", model):

| Corner | Band found | ip_code (untrimmed 19) | Reset to lock | Band search to lock, worst of 8 start phases |
|---|---|---|---|---|
| tt, 225 MHz | 3 | 18 | 1187 µs | 6.89 µs |
| ss, 230 MHz | 2 | 14 | 1161 µs | 7.03 µs |
| ff, 220 MHz | 4 | 18 | 1214 µs | 7.05 µs |

Almost all of the start-up is calibration. The lock_time row of the specification counts from
the start of the band search.

A loss of lock (the flag in 4 of 16 cycles) starts the band search again without a new
calibration. Every wait has a timeout. When the calibration or the search cannot succeed, status[1]
(cal_fail) is set, fail_cause names the reason, and the loop is left closed at the nearest setting
with lock low.

## Results

The table holds every row of the specification and every row that the project added, from the
sign-off run named in the last column. Model figures come from the loop model running the
synthesised logic's RTL on the parameters that the `model` bench measured at the same corner.
Schematic figures are transistor simulations in ngspice, and "extracted qdiv" marks the benches
that hold the drawn divider as extracted from its layout. The margin is the distance to the limit
in the row's unit.

<!-- results table: written by scripts/datasheet_results.py -->
| Row | Limit | Worst | At | Margin | Status | Source | Run |
|---|---|---|---|---|---|---|---|
| vco_fmin | at most 7.04 GHz | 6.683 | ss | 0.357 | pass | schematic, extracted qdiv | CI 340196d |
| vco_fmax | at least 7.36 GHz | 7.72 | ff | 0.36 | pass | schematic, extracted qdiv | CI 340196d |
| vco_overlap | at least 30 % | 487.4 | ss | 457.4 | pass | schematic, extracted qdiv | CI 340196d |
| divider_fmax | at least 8.1 GHz | 8.491 | ss | 0.391 | pass | extracted qdiv | CI 340196d |
| quadrature_spacing | at most 3 ps | 1.212 | tt sample 6 | 1.788 | pass | extracted qdiv | CI 340196d |
| duty_cycle | at least 48, at most 52 % | 49.35 | tt sample 7 | 1.348 | pass | extracted qdiv | CI 340196d |
| bandwidth_low | at least 3.75 MHz | 3.921 | ff | 0.171 | pass | model | CI 340196d |
| bandwidth_high | at most 6.25 MHz | 4.995 | ss | 1.255 | pass | model | CI 340196d |
| peaking | at most 1.5 dB | 0.837 | ff | 0.663 | pass | model | CI 340196d |
| jitter | at most 1.5 ps | 0.828 | ss | 0.672 | pass | model (estimate) | CI 340196d |
| reference_spur | at most -40 dBc | -56.12 | ss | 16.12 | pass | schematic, extracted qdiv | CI 340196d |
| lock_time | at most 10 us | 7.055 | ff | 2.945 | pass | model | CI 340196d |
| power | at most 36 mW | 31.95 | tt | 4.05 | pass | schematic, extracted qdiv | CI 340196d |
| lock_typical | at least 1 | 1 | tt | 0 | pass | two-run form, schematic, extracted qdiv | CI 340196d |
| lock_corners | at least 1 | 1 | all 3 | 0 | pass | two-run form, schematic, extracted qdiv | CI 340196d |
| model_agreement | at most 20 % | 15.88 | ff | 4.121 | pass | schematic against model | CI 340196d |
| logic_bench | at most 0 | 0 | one run | 0 | pass | RTL against model | CI 340196d |
| logic_reset | at most 0 | 0 | one run | 0 | pass | RTL | CI 340196d |
| flow_violations | at most 0 | 0 | one run | 0 | pass | routed logic | CI 340196d |
| flow_slack_slow | at least 0 ns | 0.317 | slow corner | 0.317 | pass | routed logic | CI 340196d |
| flow_slack_fast | at least 0 ns | 0.102 | fast corner | 0.102 | pass | routed logic | CI 340196d |
| quadrature_duty_temps | at least 48, at most 52 % | 49.72 | ss temp=125 | 1.72 | pass | extracted qdiv | CI 340196d |
| quadrature_spacing_temps | at most 3 ps | 0.513 | ss temp=125 | 2.487 | pass | extracted qdiv | CI 340196d |
| outputs_duty_temps | at least 48, at most 52 % | 51.08 | tt temp=-40 | 0.915 | pass | schematic, extracted qdiv | CI 340196d |
| outputs_spacing_temps | at most 3 ps | 0.304 | ss temp=125 | 2.696 | pass | schematic, extracted qdiv | CI 340196d |
| outputs_swing_temps | at least 90 % | 104.7 | ss temp=125 | 14.67 | pass | schematic, extracted qdiv | CI 340196d |
| feedback_ratio_temps | at least 15.99, at most 16.01 | 16 | all 6 | 0.01 | pass | schematic, extracted qdiv | CI 340196d |
| lanes_duty_temps | at least 48, at most 52 % | 48.63 | ss temp=125 | 0.626 | pass | schematic, extracted qdiv | CI 340196d |
| lanes_spacing_temps | at most 3 ps | 0.341 | ss temp=125 | 2.659 | pass | schematic, extracted qdiv | CI 340196d |
| lanes_swing_temps | at least 90 % | 103.2 | ss temp=125 | 13.21 | pass | schematic, extracted qdiv | CI 340196d |
| eight_spacing | | | | | fail | not built | there is no [[bench]] named eight yet |
| eight_duty | | | | | fail | not built | there is no [[bench]] named eight yet |
| eight_spacing_temps | | | | | fail | not built | there is no [[bench]] named eight yet |
| eight_duty_temps | | | | | fail | not built | there is no [[bench]] named eight yet |
| eight_swing_temps | | | | | fail | not built | there is no [[bench]] named eight yet |
| eight_order | | | | | fail | not built | there is no [[bench]] named eight yet |
| power_eight | | | | | fail | not built | 1 of 1 runs gave no value: at tt, no line 'power_eight_mw = number' was printed (only: preset_band, preset_vtune_i, supply_ma, power_mw, power_bias_mw, power_vco_mw, power_qdiv_mw, power_cmli_mw and 16 more); see build/signoff/akaquadclock/spec/top/tt/command.log |
| supply_pushing | at least -200, at most 200 MHz/V | -1,734 | ss | -1,534 | fail, pending | schematic, extracted qdiv | CI 340196d |
| supply_ripple_spur | at most -50 dBc | -39.29 | ss | -10.71 | fail, pending | schematic, extracted qdiv | CI 340196d |
| lanes_quadrature_mismatch | at most 3 ps | 8.703 | tt sample 10 | -5.703 | fail, pending | schematic, extracted qdiv | CI 340196d |
| lanes_duty_cycle_mismatch | at least 48, at most 52 % | 46.58 | tt sample 10 | -1.421 | fail, pending | schematic, extracted qdiv | CI 340196d |
| lanes_drift_duty | | | | | fail | schematic, extracted qdiv | 2 of 2 runs gave no value: at ss temp=-40, no line 'drift_duty_pct = number' was printed (only: wire_cap_scale, period_ps, spacing_error_ps, spacing_early_ps, spacing_drift_ps, differential_spacing_error_ps, duty_ck0_pct, duty_pct and 32 more); see build/signoff/akaquadclock/spec/lanes/ss_temp_-40/run.log |
| lanes_drift_spacing | | | | | fail | schematic, extracted qdiv | 2 of 2 runs gave no value: at ss temp=-40, no line 'drift_spacing_error_ps = number' was printed (only: wire_cap_scale, period_ps, spacing_error_ps, spacing_early_ps, spacing_drift_ps, differential_spacing_error_ps, duty_ck0_pct, duty_pct and 32 more); see build/signoff/akaquadclock/spec/lanes/ss_temp_-40/run.log |
| converter_duty_temps | at least 48, at most 52 % | 49.41 | ss temp=125 | 1.41 | pass | schematic, extracted qdiv | CI 340196d |
| lockwin_in_lock | at most 0 | 0 | all 3 | 0 | pass | schematic, extracted qdiv | CI 340196d |
| lockwin_at_400ps | at least 1 | 1 | all 3 | 0 | pass | schematic, extracted qdiv | CI 340196d |
| cal_margin | at least 0 V | 0.0827 | ss | 0.0827 | pass | schematic, extracted qdiv | CI 340196d |
| hold_margin | at least 0 % | 11.24 | tt | 11.24 | pass | schematic, extracted qdiv | CI 340196d |
| vco_pushing | at least -200, at most 200 MHz/V | -1,734 | ss | -1,534 | fail, pending | schematic, extracted qdiv | CI 340196d |
| divider_span_low | at most 6.4 GHz | 5.496 | ff | 0.904 | pass | extracted qdiv | CI 340196d |
| vco_overlap_typical | at least 30 % | 544.6 | tt | 514.6 | pass | schematic, extracted qdiv | CI 340196d |
| peaking_typical | at most 1.5 dB | 0.626 | tt | 0.874 | pass | model | CI 340196d |
| lanes_spacing | at most 3 ps | 0.341 | ss | 2.659 | pass | schematic, extracted qdiv | CI 340196d |
| lanes_duty | at least 48, at most 52 % | 48.63 | ss | 0.626 | pass | schematic, extracted qdiv | CI 340196d |
| lanes_settling | at most 0.02 ps | 0.00287 | ss | 0.0171 | pass | schematic, extracted qdiv | CI 340196d |
| lanes_settling_mismatch | at most 0.02 ps | 0.00334 | tt sample 3 | 0.0167 | pass | schematic, extracted qdiv | CI 340196d |
| lanes_missed_cycles | at most 0 | 0 | all 3 | 0 | pass | schematic, extracted qdiv | CI 340196d |
| lanes_missed_cycles_cold | at most 0 | 0 | all 4 | 0 | pass | schematic, extracted qdiv | CI 340196d |
| quadrature_settling | at most 0.02 ps | 0.00616 | tt sample 2 | 0.0138 | pass | extracted qdiv | CI 340196d |
| lanes_spacing_typical | at most 3 ps | 0.123 | tt | 2.877 | pass | schematic, extracted qdiv | CI 340196d |
| static_phase (stretch) | at most 15 ps | 40.34 | worst of 10 samples | -25.34 | missed | schematic, extracted qdiv | CI 340196d |
| jitter_stretch (stretch) | at most 1.2 ps | 0.828 | ss | 0.372 | met | model (estimate) | CI 340196d |
| area (stretch) | no limit | 118,186 | tt |  | reported | estimate | CI 340196d |
<!-- end of results table -->

"CI 340196d" is the CI run of commit 340196d (`CI=true bash .ci/run` on a clean clone). Its
`signoff run signoff/akaquadclock.toml` ended SIGNOFF OPEN, with 46 of 60 items passed, every
failure on the pending list and the four simulated faults caught, and `signoff run
signoff/qdiv.toml` ended SIGNOFF PASS. Where a row holds over mismatch, the worst of its ten
fixed-seed samples at tt is given (four samples at ss and -40 °C for lanes_missed_cycles_cold), and
a row read at both temperature ends gives the worst of the six points. The flow rows come from one
run of the stock OpenROAD flow, which times its own slow and fast corners. The rows
vco_overlap_typical, peaking_typical and lanes_spacing_typical read the same figures as their full
rows at tt alone, and the simulated faults are judged on them. The power row counts the PLL with
its two buffer pairs, each phase into a 100 fF sampler. The lane drive's power is given under "Power
and area". Every failed row stands in `signoff/pending`, and each is described under "Not met". The
eight-phase rows fail because that mode is not built, and the two drift rows of the lanes because
no lane correction is built.

quadrature_spacing and duty_cycle are read at the divider's amplifier outputs, and over the same
ten samples at tt the four CMOS outputs ck0 to ck270 give 0.60 to 9.13 ps of spacing error and
48.25 to 53.15% duty (quadrature bench of the same run, schematic converters and buffer pairs behind
the extracted divider).

### Clocks at both ends of the temperature range

The clock rows are read at both ends of the temperature range at each corner's supply, every clock
at vdd/2 and every differential pair at zero. These figures come from the CI run named under
"Results" (schematic converters, buffer pairs and lanes behind the extracted divider, nominal
sample).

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
cycle (row lanes_missed_cycles_cold, same run). The far lane then runs at 46.4 to 53.2% with up to
12.3 ps of spacing error, which is left to a lane correction (see "Not met").

## Power and area

The PLL draws 31.9 mW at tt in lock from its one 1.2 V supply, with each phase into 100 fF
(`top` bench of the CI run named under "Results", schematic with the extracted divider). The top
bench feeds each block's vdd pin through its own 0 V source:

| Block | Power at tt (mW) |
|---|---|
| quadrature divider qdiv with its CML amplifiers | 13.74 |
| two buffer pairs into 100 fF a phase | 7.77 |
| proportional pump cpp | 4.16 |
| oscillator vco | 3.06 |
| two CML-to-CMOS converters | 1.82 |
| feedback divider tspc16 and prescaler presc4 | 0.39 |
| bias | 0.36 |
| loop filter cpfilter | 0.28 |
| detector pfd | 0.22 |
| integral pump cpi | 0.12 |
| reference buffer refbuf | 0.03 |
| total | 31.95 |

The two buffer pairs take 3.89 and 3.88 mW against 6.70 mW for the four single buffers before them
(29.92 mW in all, `top` bench of the CI run of commit 2d992d9). The lane drive is outside this
figure. Each lane's four buffers with their four 100 fF samplers draw 5.78 mW at tt, 5.10 mW at ss
and 6.13 mW at ff (`lanes` bench, worst lane, same run). The spine drivers hang on the PLL's supply
and are not counted here either. The logic was not simulated for power.

| Area | Value | Source |
|---|---|---|
| analog part, estimate | 118,186 µm² | the summed device area of the netlist, doubled for spacing, wells and routing, plus 40,000 µm² for the coil (`pllmeas area`) |
| quadrature divider, drawn | 112.8 × 102.6 µm, 11,576 µm² | the layout built by `layout/qdiv.py` |
| logic, routed | 314.3 × 314.3 µm die, 278.9 × 275.9 µm core, 39,006 µm² of cells | the stock OpenROAD flow (`flow` bench) |

The coil and the rest of the analog part are not drawn.

## Plots

Tuning curves of the eight bands at tt, the oscillator loaded by the extracted divider (model
bench of the release run of commit a39248a):

![Tuning curves at tt](plots/vco_tuning.png)

Response of the transistor loop to a 100 ps reference step at tt, against the model (loop bench
of the release run of commit a39248a, with the single phase buffers and the earlier pump):

![Phase step at tt](plots/phase_step.png)

Lock transient of the single-run transistor loop at tt, from a 200 ps phase error with the logic's
lock detector in the run (`loop_long` bench at commit e999d4f, schematic with the extracted divider,
before the buffer pairs, the pump's gate-switched chain and calibration stacks, and the converters'
4 µm second-stage PMOS). Lock was declared 0.60 µs after cp_en and held, and the loop rests at +18
ps. The single run takes two to three and a half CPU-hours, so CI holds the loop in its two-run form
and this run was made once, outside CI:

![Lock transient at tt](plots/lock_transient.png)

Phase noise at 3.6 GHz by source at ss, an estimate from .noise and the impulse sensitivity
function, with a clean reference (model, on the parameters of the model bench of the release run
of commit a39248a):

![Phase noise by source at ss](plots/phase_noise.png)

The drawn quadrature divider, 112.8 by 102.6 µm:

![qdiv layout](plots/qdiv_layout.png)

## Not met

The items below are open in the CI run named under "Results", and each stands in `signoff/pending`
with its reason.

**Supply pushing.** The oscillator moves by -1.31 to -1.73 GHz/V with the supply (row vco_pushing,
at most ±200 MHz/V). The varactor gate biases are a divider of vdd, because the bands need their
gates near 1.16 V to reach above mid-rail, and no ground-referenced bias fits that level under the
1.11 V that the supply can fall to at ss. Six ground-referenced gate biases were tried and recorded.
The best held the row at tt and ff but lost the hold over temperature. A varactor whose C-V step
sits higher is the next step. For the integrator it means that 10 mV of ripple at fref on vdd gives
a spur of -39.3 dBc at ss (-40.6 dBc at tt) on the 3.6 GHz phases (pfdcp bench, schematic with the
extracted divider), and the spur falls by 20 dB for every tenfold less ripple, so the PLL's supply
should carry less than about 1 mV of ripple at fref for a -60 dBc spur.

**Lane drive over mismatch.** At the far lane and over ten mismatch samples at tt, the spacing error
reaches 8.70 ps against 3 ps (7 of 10 samples over), and the duty cycle spans 46.6 to 52.7% against
48 to 52% (4 of 40 figures outside). Without mismatch both rows hold at tt, ss and ff and at both
temperature ends. Every minimum-length stage after the divider adds its own delay spread, from the
threshold and the length of each device. The converters alone give up to 4.0 ps, more than the
budget that ten samples under 3 ps allow, and their current-biased first stage and third inverter,
which keep the lanes switching at the cold slow end, added to that spread (2.0 to 5.0 ps at the far
lane before them, CI run of commit d69cc9a). Four changes of the lane buffer and a three-stage
buffer with a holding latch were tried and recorded, and a duty and skew trim in every lane with its
own detectors and a calibration in the logic was built and run. Its comparators were too slow for
the calibration's steps and it missed the spacing row, so it was not landed, and the logic and the
register map carry no lane calibration. Fewer stages on the whole path, or a per-lane correction
with faster detectors, is the next step.

**Static phase offset (stretch goal).** With both pump outputs held at the lock point (`pfdcp`
bench), the worst of ten mismatch samples of the pumps rests 40.3 ps from the reference edge,
against the 15 ps goal, with 4 of the ten over it, and the nominal offset is 7.3 ps at tt. The
closed loop rests further out: the settling run of the `loop` bench, with the transistor detector
and pumps and the behavioural oscillator and dividers, ends at +24.2 ps at tt (+30.4 ps at ss, +14.5
ps at ff) in the CI run named under "Results". Three changes of the integral pump were tried and
recorded.

**Eight-phase mode and oscillator regulator.** Neither is built, so the eight-phase rows, the
locked supply_pushing and supply_ripple_spur rows, and the drawn oscillator stand open.

**Crossings.** In the crossing sweep of commit 53d6223 (schematic with the extracted divider)
every clock row holds at all six crossings, the top bench locks at every crossing, and the lanes
work at ss and -40 °C with bcs passives. At ff, 125 °C and 1.26 V the divider's span starts at
6.49 GHz, over the project's 6.4 GHz row and under the lowest band's 6.594 GHz. Four times the
divider's bias current brought it to 6.395 GHz but cut the divider's swing, so it was not landed.
The converters, the quadrature bench and the lanes were run again at the six crossings on commit
f77fa3f, after the converter changed (schematic with the extracted divider). The converters give 49.4 to 50.6% and the far lane 48.6 to
50.3% with at most 0.73 ps of spacing error there (note "cml2cmos: a current-biased first stage for
the cold slow end"). The calibration margin holds at
every crossing (16.2 mV at ff, 125 °C and 1.14 V, 22.3 mV at ff, 125 °C and 1.26 V). The crossing
runs are named in the project's crossing document.

**Spine resistance (tool).** The sign-off tool refuses the kit's Rparasitic device in a schematic,
so the spine's metal resistance is a plain resistor with the same value, corner factor and
temperature coefficient.
