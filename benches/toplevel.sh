# Whole transistor PLL deck (sourced after lib.sh and preset.sh)

# ip_code held in the deck until the logic's calibration sets it
preset_ip_code=${preset_ip_code:-19}

# Title line $1, the models, the cells and the supply of a whole-PLL deck
top_deck_head() {
    cat <<EOF
* $1
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include ${top_netlist:-$root/circuits/akaquadclock.sp}
vdd vdd 0 {vdd}
EOF
}

# Transient of a whole-PLL deck to $1, saving the vectors in $2
top_tran_head() {
    cat <<EOF
.tran 2.5p $1 0 2.75p
.control
set wr_singlescale
set wr_vecnames
save $2
EOF
}

# Writes $1.sp: reference edges delayed by $2, cp_en asserted at $3, run to $4,
# with the vectors in $5 written to $1.txt.
write_top() {
    {
        top_deck_head "akaquadclock closed loop"
        cat <<EOF

* reference through its source impedance
vref refsource 0 pulse(0 {vdd} $2 60p 60p {0.5/fref-60p} {1/fref})
rref refsource ref 50
vclear lockwin_clr 0 0
EOF
        top_circuit "$3"
        top_tran_head "$4" "$5"
        cat <<EOF
run
wrdata $1.txt $5
rusage everything
.endc
.end
EOF
    } > "$1.sp"
}

# The PLL with its loads and preset codes, cp_en asserted at $1
top_circuit() {
    set -- "$1" $(bits "$preset_band" 3) $(bits "$preset_ip_code" 5)
    cat <<EOF

xpll ref ck0 ck90 ck180 ck270 ctrl_clk fb4 lockwin lockwin_clr
+ band0 band1 band2 ip0 ip1 ip2 ip3 ip4 cp_en vi_hold cal_up cal_dn vdd 0 akaquadclock

* sampler loads and logic inputs
xload0 ck0 0 cap_cmim w=8.16u l=8.16u
xload90 ck90 0 cap_cmim w=8.16u l=8.16u
xload180 ck180 0 cap_cmim w=8.16u l=8.16u
xload270 ck270 0 cap_cmim w=8.16u l=8.16u
xctrl ctrl_clk_in ctrl_clk vdd 0 sg13g2_inv_1
xfb4 fb4_in fb4 vdd 0 sg13g2_inv_1
xlockwin lockwin_in lockwin vdd 0 sg13g2_inv_1

* preset codes, held until the logic drives them
vband0 band0 0 {$2*vdd}
vband1 band1 0 {$3*vdd}
vband2 band2 0 {$4*vdd}
$(code_sources $5 $6 $7 $8 $9)
vcpen cp_en 0 pwl(0 0 $1 0 {$1+100p} {vdd})
vhold vi_hold 0 0
vcalup cal_up 0 0
vcaldn cal_dn 0 0

* A noiseless run would leave the divider's latches balanced, so they start from one state. The
* detector's flip-flops start cleared, so that the first cycle does not hang on the state that
* the operating point happens to find.
.ic v(xpll.vtune_i)=$preset_vi v(xpll.xqdiv.mp)={vdd} v(xpll.xqdiv.mn)={vdd-0.4}
+ v(xpll.xqdiv.sp)={vdd} v(xpll.xqdiv.sn)={vdd-0.4} v(xpll.xpfd.qup)=0 v(xpll.xpfd.qdn)=0
* The self-biased converters leave the phase path at mid-rail at DC. The operating point needs
* a 1 GOhm shunt on every node and gmin stepping from the start (noopiter) to converge at ss.
.options method=trap rshunt=1e9 noopiter
EOF
}

# Times of a run that stays open for $1 reference cycles and closes the loop a cycle and a half
# after the alignment, and the sharpness of a tanh reference with 10-90% edges of 60 ps
aligned_times() {
    period=$(calc "1 / $SIGNOFF_FREF")
    half=$(calc "$SIGNOFF_VDD / 2")
    align=$(calc "$1 * $period")
    enable=$(calc "$align + 1.5 * $period")
    sharpness=$(calc "2.2 / (2 * 3.14159265 * $SIGNOFF_FREF * 60e-12)")
}

# Reference through its source impedance. Its delay is the voltage of two sources, so that the
# control block can align it and step it while the run is stopped. It starts low, because a
# reference at mid-rail leaves refbuf with no operating point.
aligned_reference() {
    cat <<EOF
vshift shift 0 0
vstep delay shift 0
bref refsource 0 v = {vdd/2}*(1 - tanh($sharpness*cos(2*pi*fref*(time - v(delay)))))
rref refsource ref 50
EOF
}

# Control lines that run the open loop to the alignment time, then move the reference so that
# the feedback edge lags it by $1 at the detector. $2 is resume where the run has already begun.
align_commands() {
    cat <<EOF
stop when time > $align
${2:-run}
delete all
meas tran fb_last when v(xpll.fb)=$half rise=last
meas tran ref_last when v(xpll.refo)=$half rise=last
meas tran source_last when v(refsource)=$half rise=last
let shift = fb_last - ($1) - ref_last
let shift = shift - $period * floor(shift / $period)
alter vshift dc = \$&shift
echo "align_shift_s = \$&shift"
EOF
}

# Control lines that trim the held vtune_i so that the oscillator runs at 32 fref. Each trim
# reads the last whole feedback cycle before its stop and moves the hold level by the frequency
# error over a gain, the oscillator's gain $1 for the first and the slope between the first two
# readings for the second. The second stop comes three feedback cycles after the first, because
# the oscillator takes about two cycles to follow a move of the hold.
trim_commands() {
    cat <<EOF
stop when time > $trim_time
run
meas tran trim_fb_b when v(xpll.fb)=$half rise=last
let trim_from = trim_fb_b - 1.5 * $period
meas tran trim_fb_a when v(xpll.fb)=$half rise=1 from=\$&trim_from
let first_error = 32 / (trim_fb_b - trim_fb_a) - 32 * $SIGNOFF_FREF
let first_level = $preset_vi
let hold_level = first_level - first_error / $1
alter vholdlevel dc = \$&hold_level
echo "trim_first_error_hz = \$&first_error"
let trim_time = trim_fb_b + 3.05 * $period
delete all
stop when time > \$&trim_time
resume
meas tran trim_fb_b when v(xpll.fb)=$half rise=last
let trim_from = trim_fb_b - 1.5 * $period
meas tran trim_fb_a when v(xpll.fb)=$half rise=1 from=\$&trim_from
let second_error = 32 / (trim_fb_b - trim_fb_a) - 32 * $SIGNOFF_FREF
let slope = (first_error - second_error) / (first_level - hold_level)
if slope < 0.3 * $1
  let slope = $1
end
if slope > 3 * $1
  let slope = $1
end
let hold_level = hold_level - second_error / slope
alter vholdlevel dc = \$&hold_level
echo "trim_second_error_hz = \$&second_error"
echo "trim_slope_hz_per_v = \$&slope"
echo "hold_level_v = \$&hold_level"
delete all
EOF
}

# Writes $1.sp, the phase-step run of the whole PLL, with the vectors in $7 written to $1.txt.
# The loop stays open for $2 reference cycles. vtune_i is held meanwhile, from $preset_vi, and
# trimmed twice with the oscillator gain $8. The run then stops, moves the reference so that the
# feedback edge lags it by $3 at the detector, and closes the loop and releases the hold a cycle
# and a half later. Within a cycle after $4 cycles of cp_en the reference steps later by $5, and
# the run goes on for $6 more reference edges.
write_step() {
    aligned_times "$2"
    trim_time=$(calc "$align - 3.2 * $period")
    stop=$(calc "$enable + ($4 + $6 + 1.5) * $period")
    {
        top_deck_head "akaquadclock phase step"
        echo
        aligned_reference
        cat <<EOF

* The logic's lock detector through d_cosim makes this deck 1.6 times slower, so a kit buffer
* from ctrl_clk clears the flag instead. The flag is then live every other reference cycle, as
* in the detector's two-cycle slots.
xclear lockwin_clr ctrl_clk vdd 0 sg13g2_buf_2

* The swing of the starting oscillator pumps charge into vtune_i through the varactors, about
* 6 mV at tt, so vtune_i is held at its trimmed rest level until the loop closes.
vholdlevel hold_level 0 $preset_vi
vholdgate hold_gate 0 pwl(0 1 $enable 1 {$enable+10p} 0)
shold xpll.vtune_i hold_level hold_gate 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12
EOF
        top_circuit "$enable"
        top_tran_head "$stop" "$7 v(refsource)"
        trim_commands "$8"
        align_commands "$3" resume
        cat <<EOF

* The step lands a quarter period after a source edge, where the reference is flat. It must
* come before the end of the run, because a resume after the end starts the run again.
let step_time = source_last + shift + $period * (ceil(($enable + $4 * $period - source_last - shift) / $period) + 0.25)
echo "step_time_s = \$&step_time"
stop when time > \$&step_time
resume
delete all
alter vstep dc = $5
resume
wrdata $1.txt $7
rusage everything
.endc
.end
EOF
    } > "$1.sp"
}

# Writes $1.sp, one run of the whole PLL with the vectors in $4 written to $1.txt. The loop stays
# open for $2 reference cycles. The run then stops, moves the reference so that its edge meets the
# feedback edge at the detector, closes the loop a cycle and a half later and goes on for $3 cycles.
write_locked() {
    aligned_times "$2"
    stop=$(calc "$enable + $3 * $period")
    {
        top_deck_head "akaquadclock in lock"
        echo
        aligned_reference
        echo "vclear lockwin_clr 0 0"
        top_circuit "$enable"
        top_tran_head "$stop" "$4 v(refsource)"
        align_commands 0
        cat <<EOF
resume
wrdata $1.txt $4
rusage everything
.endc
.end
EOF
    } > "$1.sp"
}

# Netlist lines of the logic's lock detector, run in Icarus through d_cosim. It is clocked by
# ctrl_clk, reads lockwin and drives lockwin_clr through a kit buffer, and is enabled at $1.
lock_detector() {
    cat <<EOF

* lock detector
vrstn rst_n_in 0 pwl(0 0 1n 0 1.1n {vdd})
vdetect detect_en 0 pwl(0 0 $1 0 {$1+100p} {vdd})
adetin [ctrl_clk rst_n_in detect_en lockwin] [det_clk det_rst_n det_enable det_lockwin] detector_in
.model detector_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
* Port vectors run from the most significant bit in d_cosim.
adetect [det_clk det_rst_n det_enable det_lockwin] [det_clear det_lock det_lost] detector
* The output delay stands for the logic's clock-to-output time.
.model detector d_cosim simulation="ivlng" sim_args=["lock_detect_wrap.vvp"] delay=100e-12
adetout [det_clear det_lock det_lost] [clear_logic lock lost] detector_out
.model detector_out dac_bridge(out_low=0 out_high={vdd} t_rise=50e-12 t_fall=50e-12)
xclrdrive lockwin_clr clear_logic vdd 0 sg13g2_buf_2
EOF
}

# Compiles the lock detector and its wrapper for d_cosim into the run folder.
build_lock_detector() {
    command -v iverilog > /dev/null || fail "iverilog is not on PATH"
    [ -f "$root/rtl/lock_detect.sv" ] || fail "no rtl/lock_detect.sv"
    iverilog -g2012 -o lock_detect_wrap.vvp "$root/benches/lock_detect_wrap.sv" "$root/rtl/lock_detect.sv" \
        > lock_detect_build.log 2>&1 || fail "iverilog failed on the lock detector (see $SIGNOFF_DIR/lock_detect_build.log)"
}

# Runs the PLL open for twelve reference cycles with the vectors in $2, then sets delay, the
# reference source delay that puts the reference edge $1 ahead of the feedback edge at the detector,
# and enable, the time at which cp_en closes the loop. The feedback edges before cp_en are the
# same in the closed run, because the pumps are off until then.
align_reference() {
    period=$(calc "1 / $SIGNOFF_FREF")
    write_top open 0 1 "$(calc "12 * $period")" "$2"
    run_deck open
    from=$(calc "6 * $period")
    level=$(calc "$SIGNOFF_VDD / 2")
    "$meas" edges open.txt "v(xpll.fb)" --from "$from" --level "$level" > open.fb || fail "no feedback edges in the open-loop run"
    "$meas" edges open.txt "v(xpll.refo)" --from "$from" --level "$level" > open.ref ||
        fail "no reference edges in the open-loop run"
    "$meas" freq open.txt "v(xpll.fb)" --from "$from" --level "$level" > open.freq ||
        fail "no feedback frequency in the open-loop run"
    fb_edge=$(sed -n 's/^edge = //p' open.fb | sed -n 2p)
    ref_edge=$(sed -n 's/^edge = //p' open.ref | sed -n 1p)
    [ -n "$fb_edge" ] && [ -n "$ref_edge" ] || fail "too few edges in the open-loop run"
    delay=$(calc "$fb_edge - $1 - $ref_edge")
    delay=$(calc "$delay - $period * int($delay / $period)")
    delay=$(calc "($delay < 0) ? $delay + $period : $delay")
    enable=$(calc "$fb_edge - 0.5 * $period")
}

# Subcircuits for the loop's runs, cut from the netlist that signoff supplies: phasepair_front
# (the first two cross-coupled stages of a buffer pair), tspc16_core (tspc16 without its tap
# dummies) and presc4_front (the prescaler's input flip-flop). Each keeps the load that its block
# puts on the loop, and the bench stops if the blocks no longer hold the devices named here.
loop_front_cells() {
    awk '
        $1 == ".subckt" {
            name = $2
            if (name == "phasepair") print ".subckt phasepair_front in0 in180 vdd vss"
            if (name == "tspc16") print ".subckt tspc16_core ck fb vdd vss"
            if (name == "presc4") print ".subckt presc4_front fb vdd vss"
            next
        }
        $1 == ".ends" {
            if (name == "phasepair" || name == "tspc16" || name == "presc4") print ".ends"
            name = ""
            next
        }
        name == "phasepair" && $1 ~ /^(x[ab][12][np]|xk[12][ab][np]|xc[ab][12])$/ { print; kept["phasepair"]++ }
        name == "tspc16" {
            if ($1 ~ /^(xd[0-9]_|xdi[0-9]_|xc_dum)/) dropped++
            else { print; if ($0 ~ /dum[0-9]/) bad = 1 }
        }
        name == "presc4" && $1 == "xff1" { print; kept["presc4"]++ }
        END { exit !(kept["phasepair"] == 20 && kept["presc4"] == 1 && dropped == 36 && !bad) }
    ' "$SIGNOFF_NETLIST" || fail "phasepair, tspc16 or presc4 no longer holds the devices that the loop keeps"
}

# Writes $1, the top level for the loop's transistor run with its front cells. The buffer pair
# off the feedback tap stays whole, the other pair keeps its first two stages, tspc16 loses its
# tap dummies and presc4 keeps its input flip-flop. Those parts only drive the outputs, and
# without them the run takes a fifth less CPU time.
loop_top_netlist() {
    awk '
        { sub(/[ \t]*;.*/, "") }
        $NF == "tspc16" { clock = $2; $0 = $1 " " $2 " " $6 " " $7 " " $8 " tspc16_core"; cut++ }
        $NF == "phasepair" { buffer[++buffers] = $0; next }
        $NF == "presc4" { $0 = $1 " " $2 " " $4 " " $5 " presc4_front"; cut++ }
        $1 == ".ends" {
            for (k = 1; k <= buffers; k++) {
                split(buffer[k], part, " ")
                if (part[6] == clock) print buffer[k]
                else { print part[1], part[2], part[3], part[8], part[9], "phasepair_front"; cut++ }
            }
        }
        { print }
        END { exit !(cut == 3 && buffers == 2) }
    ' "$root/circuits/akaquadclock.sp" > "$1" || fail "the top level no longer has two buffer pairs, tspc16 and presc4"
    loop_front_cells >> "$1"
}

# CPU seconds that ngspice reported for deck $1
cpu_seconds() {
    sed -n 's/^Transient analysis time = *//p' "$1.log" | tail -n 1
}
