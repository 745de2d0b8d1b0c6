#!/bin/sh
# Closed loop in the two-run form: a behavioural settling run fitted to this corner, then ten
# reference cycles of the whole transistor PLL started in lock
set -u
. benches/lib.sh
. benches/preset.sh
. benches/toplevel.sh
enter_run_folder

# The settling run starts 200 ps off and must hold the feedback edge within window_ps of the
# reference edge for its last 20 cycles. The window holds the settled static phase error of the
# transistors and is a quarter of the detector's 200 ps lock-window flag, which the logic will use.
window_ps=50
phase_error=200e-12
settle_time=0.6e-6

# The transistor run starts 100 ps off, beyond the settled static error of either sign, so the
# direction of the correction shows plainly within ten cycles.
check_error=100e-12
check_cycles=10
check_probes="v(xpll.refo) v(xpll.fb) v(xpll.vtune_i) v(xpll.vtune_p) v(lockwin)"

# oscillator at this corner
choose_preset
fp_high=$(vco_point "$preset_band" "$preset_vi" "$(calc "$vcm + 0.1")")
kvp=$(calc "($fp_high - $preset_f) / 0.1")
echo "preset_band = $preset_band"
echo "preset_vtune_i = $preset_vi"
echo "preset_error_pct = $preset_error_pct"
echo "fit_kvi_mhz_per_v = $(calc "$preset_kvi / 1e6")"
echo "fit_kvp_mhz_per_v = $(calc "$kvp / 1e6")"

# pump currents at this corner, outputs held where the loop settles
set -- $(bits "$preset_ip_code" 5)
cat > pumps.sp <<EOF
* loop pump currents
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
vdd vdd 0 {vdd}
xbias ib_vco ib_qdiv ib_cmli ib_cmlq ib_cp vdd 0 bias
xdvco ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xdqdiv ib_qdiv ib_qdiv 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xdcmli ib_cmli ib_cmli 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xdcmlq ib_cmlq ib_cmlq 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
vip0 ip0 0 {$1*vdd}
vip1 ip1 0 {$2*vdd}
vip2 ip2 0 {$3*vdd}
vip3 ip3 0 {$4*vdd}
vip4 ip4 0 {$5*vdd}
ven cp_en 0 {vdd}
vcalup cal_up 0 0
vcaldn cal_dn 0 0
.param upon=1
vup up 0 {vdd*upon}
vupb upb 0 {vdd*(1-upon)}
vdn dn 0 {vdd*(1-upon)}
vdnb dnb 0 {vdd*upon}
vholdp vtune_p 0 $vcm
vholdi vtune_i 0 $preset_vi
xcpp up upb dn dnb ip0 ip1 ip2 ip3 ip4 cp_en cal_up cal_dn vtune_p itrim ib_cp vdd 0 cpp
xcpi up upb dn dnb cp_en itrim vtune_i vdd 0 cpi
.control
op
let p = i(vholdp)
let q = i(vholdi)
echo "up_p = \$&p"
echo "up_i = \$&q"
alterparam upon = 0
reset
op
let p = -i(vholdp)
let q = -i(vholdi)
echo "dn_p = \$&p"
echo "dn_i = \$&q"
.endc
.end
EOF
run_deck pumps
ip=$(calc "($(figure up_p pumps.log) + $(figure dn_p pumps.log)) / 2")
ii=$(calc "($(figure up_i pumps.log) + $(figure dn_i pumps.log)) / 2")
echo "fit_ip_ma = $(calc "$ip * 1e3")"
echo "fit_ii_ua = $(calc "$ii * 1e6")"

# settling run on behavioural blocks with the fitted gains
period=$(calc "1 / $SIGNOFF_FREF")
sed -e "s/^\.param fref=.*/.param fref=$SIGNOFF_FREF kvi=$preset_kvi kvp=$kvp ip=$ip ii=$ii rp=1.5k cp=5p ci=12p/" \
    -e "s/^\.param vcm=.*/.param vcm=$vcm vi0=$preset_vi fvco0=$preset_f ndiv=32 delay=$(calc "$period - $phase_error - 25e-12")/" \
    -e "s/^\.tran .*/.tran 10p $(calc "$settle_time + 2 * $period") uic/" \
    "$root/benches/loop_behavioural.sp" > settle.sp
run_deck settle
"$meas" lock loop_behavioural.txt "v(refo)" "v(fbo)" --window-ps "$window_ps" --last 20 > settle.lock \
    || fail "lock measurement of the settling run failed"
sed 's/^/behavioural_/' settle.lock
settle_locked=$(figure locked settle.lock)

# ten reference cycles of the whole transistor PLL, started in lock
align_reference "$check_error" "$check_probes"
fb_freq=$(figure freq_hz open.freq)
echo "open_loop_error_pct = $(calc "100 * ($fb_freq - $SIGNOFF_FREF) / $SIGNOFF_FREF")"
stop=$(calc "$enable + ($check_cycles + 0.6) * $period")
write_top closed "$delay" "$enable" "$stop" "$check_probes"
run_deck closed
"$meas" lock closed.txt "v(xpll.refo)" "v(xpll.fb)" --from "$enable" --window-ps "$window_ps" --last 1 > check.lock \
    || fail "lock measurement of the transistor run failed"
sh "$root/scripts/lock_errors.sh" closed.txt check.errors
first=$(awk -v t="$enable" '$1 > t { print $2; exit }' check.errors)
last=$(tail -n 1 check.errors | awk '{ print $2 }')
steps=$(awk -v t="$enable" '$1 > t { n++ } END { print n - 1 }' check.errors)
[ -n "$first" ] && [ -n "$last" ] && [ "$steps" -ge 1 ] || fail "no edge pairs in the transistor run"
check_ref=$(figure ref_edges check.lock)
check_fb=$(figure fb_edges check.lock)
check_slips=$(figure slips check.lock)

# The preset's own frequency error moves the feedback edge by fb_error * period a cycle, so the
# loop's pull is the change of the error less that drift.
fb_error=$(calc "($fb_freq - $SIGNOFF_FREF) / $SIGNOFF_FREF")
pull=$(calc "($first - $last) - $fb_error * $period * 1e12 * $steps")
echo "check_ref_edges = $check_ref"
echo "check_fb_edges = $check_fb"
echo "check_slips = $check_slips"
echo "check_first_error_ps = $first"
echo "check_last_error_ps = $last"
echo "check_pull_ps = $pull"

# Lock needs the settling run locked, and the transistors to give one feedback edge a reference
# edge and to pull a leading reference in by at least 5 ps over the ten cycles.
count_right=$(calc "$check_ref == $check_fb && $check_slips == 0 && $check_ref >= $check_cycles")
sign_right=$(calc "$pull >= 5")
echo "locked = $(calc "$settle_locked == 1 && $count_right == 1 && $sign_right == 1")"
echo "window_ps = $window_ps"
cpu=$(cpu_seconds closed)
[ -n "$cpu" ] || fail "no CPU time in closed.log"
echo "cpu_s_per_us = $(calc "$cpu / ($stop * 1e6)")"
