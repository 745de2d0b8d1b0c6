# Whole transistor PLL deck (sourced after lib.sh and preset.sh)

# ip_code held in the deck until the logic's calibration sets it
preset_ip_code=${preset_ip_code:-19}

# Writes $1.sp: reference edges delayed by $2, cp_en asserted at $3, run to $4,
# with the vectors in $5 written to $1.txt.
write_top() {
    set -- "$1" "$2" "$3" "$4" "$5" $(bits "$preset_band" 3) $(bits "$preset_ip_code" 5)
    cat > "$1.sp" <<EOF
* akaquadclock closed loop
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $root/circuits/akaquadclock.sp
vdd vdd 0 {vdd}

* reference through its source impedance
vref refsource 0 pulse(0 {vdd} $2 60p 60p {0.5/fref-60p} {1/fref})
rref refsource ref 50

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
vband0 band0 0 {$6*vdd}
vband1 band1 0 {$7*vdd}
vband2 band2 0 {$8*vdd}
vip0 ip0 0 {$9*vdd}
vip1 ip1 0 {${10}*vdd}
vip2 ip2 0 {${11}*vdd}
vip3 ip3 0 {${12}*vdd}
vip4 ip4 0 {${13}*vdd}
vcpen cp_en 0 pwl(0 0 $3 0 {$3+100p} {vdd})
vhold vi_hold 0 0
vcalup cal_up 0 0
vcaldn cal_dn 0 0
vclear lockwin_clr 0 0

* A noiseless run would leave the divider's latches balanced, so they start from one state.
.ic v(xpll.vtune_i)=$preset_vi v(xpll.xqdiv.mp)={vdd} v(xpll.xqdiv.mn)={vdd-0.4}
+ v(xpll.xqdiv.sp)={vdd} v(xpll.xqdiv.sn)={vdd-0.4}
* The self-biased converters leave the phase path at mid-rail at DC. The operating point needs
* a 1 GOhm shunt on every node and gmin stepping from the start (noopiter) to converge at ss.
.options method=trap rshunt=1e9 noopiter
.tran 2.5p $4 0 2.75p
.control
set wr_singlescale
set wr_vecnames
save $5
run
wrdata $1.txt $5
rusage everything
.endc
.end
EOF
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
    "$meas" edges open.txt "v(xpll.fb)" --from "$from" > open.fb || fail "no feedback edges in the open-loop run"
    "$meas" edges open.txt "v(xpll.refo)" --from "$from" > open.ref || fail "no reference edges in the open-loop run"
    "$meas" freq open.txt "v(xpll.fb)" --from "$from" > open.freq || fail "no feedback frequency in the open-loop run"
    fb_edge=$(sed -n 's/^edge = //p' open.fb | sed -n 2p)
    ref_edge=$(sed -n 's/^edge = //p' open.ref | sed -n 1p)
    [ -n "$fb_edge" ] && [ -n "$ref_edge" ] || fail "too few edges in the open-loop run"
    delay=$(calc "$fb_edge - $1 - $ref_edge")
    delay=$(calc "$delay - $period * int($delay / $period)")
    delay=$(calc "($delay < 0) ? $delay + $period : $delay")
    enable=$(calc "$fb_edge - 0.5 * $period")
}

# CPU seconds that ngspice reported for deck $1
cpu_seconds() {
    sed -n 's/^Transient analysis time = *//p' "$1.log" | tail -n 1
}
