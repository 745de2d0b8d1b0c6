# pllmodel

pllmodel is the event-driven model of the loop. It runs the Verilated `pll_logic` (every file in `rtl/`) against a model of the analog part built from the parameter file that the `model` bench measures at a corner, and it also linearises the loop for bandwidth, peaking and jitter. `make tools` builds it as `build/bin/pllmodel`. It needs Verilator on PATH, and the build finds Verilator's CMake package through `verilator --getenv VERILATOR_ROOT`.

## The analog part

Reference edges come at t_k = t_0 + k/fref, moved by any phase step or jump of the case, and reach the detector `pfd_offset_s` later. ctrl_clk toggles on every reference edge, so it runs at fref/2 and follows a jump of the reference.

The oscillator's phase is the integral of f(band, vtune_i, vtune_p) from the `vco` table, interpolated bilinearly. Beyond the grid the edge cells are carried on in a straight line to the varactors' tuning range (vdd/4 to 3vdd/4), and the frequency is held outside that. A feedback edge reaches the detector `div_delay_s` after the phase passes a multiple of ndiv, and fb4 toggles at every second multiple (fvco/128). The `hold` case adds to the table, at every vtune_p, the difference between the `vco_temp` table and the `vco` table at vdd/2, scaled from 0 to 1 over its drift.

The detector is tri-state. UP rises on a reference edge and DN on a feedback edge, and both clear `pfd_reset_s` after the later of the two. An edge that arrives while its output is high, or during the reset, is lost. The lock-window flag is set when one output has been high alone for longer than `pfd_window_s` (200 ps when the file has no such record) and held until the logic asserts lockwin_clr.

With cp_en set, UP drives IUP of the `cpp` table into vtune_p and IUP of the `cpi` table into vtune_i, and DN draws their IDN. cal_up and cal_dn drive the `cal` table's currents into vtune_p whatever cp_en is. Every table is linear in vout between its points and in code between listed codes, and held at its ends, so a pump stops at its compliance end when the table's current falls to zero there. The filter is the measured one:

    Cp dvtune_p/dt = (vrest - vtune_p)/Rp + Ip(vtune_p)
    Ci dvtune_i/dt = Ii(vtune_i) + (vmid - vtune_i)/rhold    (the last term only with vi_hold)

Because each pump current is linear in its node voltage between table points, each node obeys dv/dt = alpha - beta·v between events, and we solve it in closed form. A segment ends at the next event or where a node reaches a table point. The phase over a segment is Simpson's rule on the closed-form voltages, and a divider edge inside a segment is placed by Newton steps on that integral.

## The linear loop

At a lock point (band, vtune_i at which the band meets ndiv·fref with vtune_p at vrest, ip_code) we take Kvp and Kvi as the local slopes of the table, Ip and Ii as the mean of UP and DN there, and

    G(s) = (Kvp·Ip·Zp(s) + Kvi·Ii/(s·Ci)) / (N·s) · exp(-s/(2·fref)),    H(s) = G/(1 + G)

Zp is the measured `filter_z` interpolated in log frequency inside its range, and Rp/(1 + s·Rp·Cp) outside it. The detector is taken as a sampler with half a reference period of delay, not in its exact z-domain form. The bandwidth is where |H| falls 3 dB below its low-frequency value, and the peaking is the largest |H| in dB. `filter_fit_error_pct` is the largest distance of the fitted Rp and Cp from the `filter_z` points, which shows how far the time-domain filter is from the measured one.

`run` reports the linear loop at every band that can hold ndiv·fref at the corner, that is, whose lock point lies inside the integral pump's usable range (both of its currents within 10% of their value at vmid at the trimmed code).

## Jitter

The jitter is an estimate from simulated sensitivities and device noise, with the reference taken as clean. Each `noise` source is carried to the oscillator's phase, halved in phase by the quadrature divider (a quarter in density) and integrated from 10 kHz to 100 MHz at fvco/2:

| source | density to the oscillator's phase |
|---|---|
| `vco phase` | S / \|1 + G\|² |
| `cpp current` | S · \|2π·Kvp·Zp/s\|² / \|1 + G\|² |
| `cpi current` | S · \|2π·Kvi/(s²·Ci)\|² / \|1 + G\|² |
| `filter voltage` | S · \|2π·Kvp/s\|² / \|1 + G\|² |
| `ref time`, `div time` | S · (2π·fref)² · \|N·H\|² |
| `out time` | S · (2π·fvco/2)², at the output and not halved |

The rms jitter of each source is the square root of its integrated phase divided by 2π·fvco/2.

## Commands

| command | arguments and options | figures |
|---|---|---|
| `run` | `PARAMS [--seeds N] [--fref HZ]` | `band`, `vtune_i`, `ip_code`, `ip_code_untrimmed`, `product_untrimmed_ghz`, `product_untrimmed_pct`, `product_trimmed_ghz`, `product_trimmed_pct`, `startup_us`, `lock_us`, `seeds_other_band_or_code`, `band_B_vtune_i`, `band_B_bw_mhz`, `band_B_peaking_db`, `band_B_phase_margin_deg`, `bw_min_mhz`, `bw_max_mhz`, `peaking_db`, and the jitter figures when the file has noise records |
| `step` | `PARAMS --band B --vtune-i V --ip-code C --step-ps S --cycles K [--before K0] [--out FILE]` | `error_ps` once for each reference cycle from the step, `before_ps`, `last_error_ps`, `peak_error_ps`, `peak_cycle`, `zero_crossing_cycle` |
| `jitter` | `PARAMS [--band B] [--vtune-i V] [--ip-code C] [--out FILE]` | `jitter_SOURCE_ps` for each source, `jitter_ps` |
| `loop` | `PARAMS [--band B] [--vtune-i V] [--ip-code C]` | Kvp, Kvi, Ip, Ii, the product, crossover, phase margin, `bw_mhz`, `peaking_db` |
| `force` | `PARAMS --drive up\|dn\|cal-up\|cal-dn [--band B] [--vtune-i V] [--ip-code C] [--us T]` | `vtune_p`, `vtune_i`, `fvco_hz` after one drive has been held for T µs (default 1) |
| `logic-bench` | `CASE...`, each `KIND:PARAMS[:fref=HZ]` | `NAME_pass` and the case's own figures for each case, `cases`, `failed_cases`, `failures` |

`run` starts the logic from reset with N fixed-seed start phases of the oscillator (default 8) and prints the worst `lock_us` (from the first clock edge in band search to lock) and `startup_us` (from the release of reset to lock). The band, code and linear loop are those of the first seed, and `seeds_other_band_or_code` counts the seeds that ended elsewhere. The untrimmed code is the reset value of the manual code register, the nominal 1.5 mA code. `step` starts in lock at the given state, with the first feedback edge on the first reference edge, runs K0 cycles (default 4) and then moves the reference S ps later (a positive step). Its error is the feedback edge less the reference edge at the detector, so a positive step first reads -S. Without `--band` and `--ip-code`, `jitter` and `loop` take the band whose lock point is nearest vmid and the code whose product is nearest 0.70 GHz. The `--out` file of `jitter` holds the phase noise by source in dBc/Hz against offset, which `make plot-jitter` draws at the band and code that `run` ends on (`doc/plots/phase_noise.png`, ss).

## Logic bench cases

`benches/logic.sh` runs these on the corners' parameter files and then the Icarus reset test. Every case prints `NAME_pass` and counts each missed check in `failures`. A start-up that has neither locked nor set cal_fail after 600,000 reference cycles counts as hung.

| kind | what is checked |
|---|---|
| `lock` | lock within 10 µs of the start of band search and no cal_fail, then lock held for 10 µs with the last feedback edge inside the flag's window |
| `unreachable` | fref 5% above the top band's reach: cal_fail set, lock never asserted, and both unchanged 20 µs later |
| `no_fb4` | no fb4 edges at all: cal_fail set and lock never asserted |
| `band_off` | the band offset register a band step and a half above its reset value: the search ends on another band than with the reset value, and then locks and holds or sets cal_fail |
| `band_forced` | the manual band register one band off the search's own choice: the band output follows it, and the loop locks and holds or sets cal_fail |
| `band_unholdable` | at the top of the reference range, the manual band register on the band farthest from the search's choice whose table never meets 32·fref: cal_fail with the lock cause after two waits for lock (900 ctrl_clk cycles), lock never asserted |
| `relock` | after lock, a jump of half a reference period: loss of lock within 2 µs, lock again within 20 µs, no cal_fail |
| `hold` | lock on the colder of the corner's two oscillator tables, then the table moves to the hotter one over 100 µs: lock never lost and vtune_i inside the pump's usable range |
| `registers` | reset values, writes and reads of every writable register with 0x55 and 0xaa, the control bits, an unused address reading zero |
| `reset_mid_cal` | reset held for 20 reference cycles during the first calibration window: outputs at their reset values, then a full start-up to lock |

## Exit codes

| code | meaning |
|---|---|
| 0 | every figure was computed (a failed logic-bench case is a figure, not an error) |
| 1 | a figure cannot be computed (no lock, no band that holds, no noise records for `jitter`) |
| 2 | bad usage or input: an unknown record, a record given twice, a missing record, a grid that is not complete, a field that is not a number |

On a non-zero exit the reason goes to stderr and nothing is printed on stdout.
