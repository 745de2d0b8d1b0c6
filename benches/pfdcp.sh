#!/bin/sh
# pfdcp: detector, pumps and loop filter in lock, with the oscillator gain at the same corner

set -u
. benches/lib.sh
. benches/preset.sh
enter_run_folder

vdd=$SIGNOFF_VDD
fref=$SIGNOFF_FREF
period=$(awk -v f="$fref" 'BEGIN { printf "%.6e", 1 / f }')

# preset code near 1.5 mA, and the edge of the first reference pulse
preset=19
start=1e-9

# pllmeas FIGURE COMMAND ARGS: prints the value of one figure
pll_figure() {
    name=$1
    shift
    result=$("$meas" "$@") || fail "pllmeas $* failed"
    echo "$result" | awk -v n="$name" '$1 == n { print $3; found = 1 } END { if (!found) exit 1 }' ||
        fail "pllmeas $* gave no $name"
}

# ngspice echo lines of the form "name = value" from a log
value_of() {
    awk -v n="$1" '$1 == n && $2 == "=" { v = $3 } END { if (v == "") exit 1; print v }' "$2" ||
        fail "no $1 in $2"
}


# shared deck parts
deck_head() {
    cat <<EOF
$1
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supplies
vdd vdd 0 {vdd}
vddcp vddcp 0 {vdd}

* bias, other outputs into consumer diodes
xbias ib_vco ib_qdiv ib_cmli ib_cmlq ib_cp vdd 0 bias
xdvco ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xdqdiv ib_qdiv ib_qdiv 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xdcmli ib_cmli ib_cmli 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xdcmlq ib_cmlq ib_cmlq 0 0 sg13_lv_nmos w=4u l=0.5u ng=2

* pump codes
.param code=$preset
vip0 ip0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vip1 ip1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vip2 ip2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vip3 ip3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vip4 ip4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vcalup cal_up 0 0
vcaldn cal_dn 0 0
EOF
}

# Reference through the reference buffer, feedback through a copy of the
# divider's output stage. $1 is the feedback delay after the reference.
deck_clocks() {
    cat <<EOF

* reference and feedback
vrefsrc refsrc 0 pulse(0 {vdd} $start 60p 60p {0.5/fref-60p} {1/fref})
rrefsrc refsrc refin 50
xrefbuf refin refo ctrl_clk vdd 0 refbuf
xctrlload ctrl_load ctrl_clk vdd 0 sg13g2_inv_1
vfbsrc fbsrc 0 pulse(0 {vdd} {$start+$1} 60p 60p {0.5/fref-60p} {1/fref})
rfbsrc fbsrc fbin 50
xfbinv fbmid fbin vdd 0 sg13g2_inv_1
xfbn fb fbmid 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1
xfbp fb fbmid vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xfbwire fb 0 cparasitic c=10f

* detector, flag cleared at the start
vclr lockwin_clr 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
xpfd refo fb up upb dn dnb lockwin lockwin_clr vdd 0 pfd
xflagload flag_load lockwin vdd 0 sg13g2_inv_1
EOF
}

# pumps with outputs held at vcm, or driving the loop filter
deck_pumps_held() {
    cat <<EOF

* pumps, outputs held at vcm
ven cp_en 0 {vdd}
vholdp vtune_p 0 {vdd/2}
vholdi vtune_i 0 $preset_vi
xcpp up upb dn dnb ip0 ip1 ip2 ip3 ip4 cp_en cal_up cal_dn vtune_p itrim ib_cp vddcp 0 cpp
xcpi up upb dn dnb cp_en itrim vtune_i vddcp 0 cpi
EOF
}

deck_pumps_filter() {
    cat <<EOF

* pumps into the loop filter
ven cp_en 0 {vdd}
vhold vi_hold 0 0
xcpp up upb dn dnb ip0 ip1 ip2 ip3 ip4 cp_en cal_up cal_dn vtune_p itrim ib_cp vddcp 0 cpp
xcpi up upb dn dnb cp_en itrim vtune_i vddcp 0 cpi
xfilter vtune_p vtune_i vi_hold vdd 0 cpfilter
.ic v(vtune_p)={vdd/2} v(vtune_i)={vdd/2} v(xfilter.vcm)={vdd/2} v(xfilter.vmid)={vdd/2}
EOF
}

# transient with wrdata of the listed vectors: deck_tran CYCLES FILE VECTORS
deck_tran() {
    stop=$(calc "$start + $1 * $period")
    cat <<EOF

.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran 2p $stop 0 5p
wrdata $2 $3
.endc
.end
EOF
}

# Lock point of the band nearest 32 fref. The integral pump is held at this vtune_i, because
# its mismatch, and so the static phase error, depends on where the loop settles.
choose_preset

# pump currents, range, ratio, mismatch, compliance and supply
# Each operating point is echoed on its own because vectors do not survive
# the next plot, so the shell does the arithmetic.
{
    deck_head "pfdcp pump currents"
    cat <<'EOF'

* steering inputs and held outputs
.param upon=1 dnon=0 vout={vdd/2}
vup up 0 {vdd*upon}
vupb upb 0 {vdd*(1-upon)}
vdn dn 0 {vdd*dnon}
vdnb dnb 0 {vdd*(1-dnon)}
ven cp_en 0 {vdd}
vholdp vtune_p 0 {vout}
vholdi vtune_i 0 LOCKVI
xcpp up upb dn dnb ip0 ip1 ip2 ip3 ip4 cp_en cal_up cal_dn vtune_p itrim ib_cp vddcp 0 cpp
xcpi up upb dn dnb cp_en itrim vtune_i vddcp 0 cpi

.control
foreach c 0 PRESET 31
  foreach v MID LOW HIGH
    alterparam code = $c
    alterparam vout = $v
    alterparam upon = 1
    alterparam dnon = 0
    reset
    op
    let p = i(vholdp)
    let q = i(vholdi)
    echo "up $c $v = $&p"
    echo "upi $c $v = $&q"
    alterparam upon = 0
    alterparam dnon = 1
    reset
    op
    let p = -i(vholdp)
    let q = -i(vholdi)
    echo "dn $c $v = $&p"
    echo "dni $c $v = $&q"
  end
end
alterparam code = PRESET
alterparam vout = MID
alterparam upon = 0
alterparam dnon = 0
reset
op
let s = -i(vddcp)
echo "supply = $&s"
.endc
.end
EOF
} | sed "s/PRESET/$preset/g; s/LOCKVI/$preset_vi/g; s/MID/$(calc "$vdd / 2")/g; s/LOW/0.35/g; s/HIGH/0.85/g" > pfdcp_dc.sp
run_deck pfdcp_dc

mid=$(calc "$vdd / 2")
current() {
    awk -v n="$1" -v c="$2" -v v="$3" '$1 == n && $2 == c && $3 + 0 == v + 0 && $4 == "=" { x = $5 }
        END { if (x == "") exit 1; print x }' pfdcp_dc.log || fail "no $1 current at code $2, $3 V in pfdcp_dc.log"
}
up0=$(current up 0 "$mid") || exit 1
dn0=$(current dn 0 "$mid") || exit 1
upp=$(current up $preset "$mid") || exit 1
dnp=$(current dn $preset "$mid") || exit 1
up31=$(current up 31 "$mid") || exit 1
dn31=$(current dn 31 "$mid") || exit 1
upi=$(current upi $preset "$mid") || exit 1
dni=$(current dni $preset "$mid") || exit 1
uphigh=$(current up 31 0.85) || exit 1
dnlow=$(current dn 31 0.35) || exit 1
supply=$(value_of supply pfdcp_dc.log) || exit 1

ip=$(calc "($upp + $dnp) / 2")
ii=$(calc "($upi + $dni) / 2")
echo "ip_min_ma = $(calc "($up0 + $dn0) / 2 * 1e3")"
echo "ip_ma = $(calc "$ip * 1e3")"
echo "ip_max_ma = $(calc "($up31 + $dn31) / 2 * 1e3")"
echo "ip_code = $preset"
echo "ii_ua = $(calc "$ii * 1e6")"
echo "ii_ip_ratio = $(calc "$ii / $ip")"
echo "mismatch_p_pct = $(calc "100 * ($upp - $dnp) / $ip")"
echo "mismatch_i_pct = $(calc "100 * ($upi - $dni) / $ii")"
echo "comply_up_pct = $(calc "100 * $uphigh / $up31")"
echo "comply_dn_pct = $(calc "100 * $dnlow / $dn31")"
echo "pump_supply_ma = $(calc "$supply * 1e3")"

# alignment: delay of each clock path to the detector
{
    deck_head "pfdcp clock path delays"
    deck_clocks 0
    deck_pumps_held
    deck_tran 3 pfdcp_align.txt "v(refsrc) v(refo) v(fbsrc) v(fb)"
} > pfdcp_align.sp
run_deck pfdcp_align

# Edge times are taken in the second cycle, after the first reset settles.
edge_in_cycle() {
    from=$(calc "$start + $period - 0.3e-9")
    to=$(calc "$start + 2 * $period - 0.3e-9")
    "$meas" edges pfdcp_align.txt "$1" --from "$from" --to "$to" --level "$(calc "$vdd / 2")" |
        awk '$1 == "edge" { print $3; exit }'
}
tref_src=$(edge_in_cycle 'v(refsrc)') || exit 1
tref_pin=$(edge_in_cycle 'v(refo)') || exit 1
tfb_src=$(edge_in_cycle 'v(fbsrc)') || exit 1
tfb_pin=$(edge_in_cycle 'v(fb)')
[ -n "$tref_src" ] && [ -n "$tref_pin" ] && [ -n "$tfb_src" ] && [ -n "$tfb_pin" ] ||
    fail "missing clock edges in pfdcp_align.txt"
shift_s=$(calc "($tref_pin - $tref_src) - ($tfb_pin - $tfb_src)")
echo "ref_path_ps = $(calc "($tref_pin - $tref_src) * 1e12")"
echo "fb_path_ps = $(calc "($tfb_pin - $tfb_src) * 1e12")"

# in lock, pump outputs held at vcm
lock_cycles=8
measured=4
window_from=$(calc "$start + ($lock_cycles - $measured) * $period - 0.5e-9")
window_to=$(calc "$start + $lock_cycles * $period - 0.5e-9")
{
    deck_head "pfdcp in lock, outputs held"
    deck_clocks "$shift_s"
    deck_pumps_held
    deck_tran $lock_cycles pfdcp_lock.txt "v(refo) v(fb) v(up) v(dn) v(lockwin) i(vholdp) i(vholdi)"
} > pfdcp_lock.sp
run_deck pfdcp_lock

level=$(calc "$vdd / 2")
up_width=$(pll_figure width_ps pulse pfdcp_lock.txt 'v(up)' --from "$window_from" --to "$window_to" --level "$level") || exit 1
dn_width=$(pll_figure width_ps pulse pfdcp_lock.txt 'v(dn)' --from "$window_from" --to "$window_to" --level "$level") || exit 1
flag=$(pll_figure mean mean pfdcp_lock.txt 'v(lockwin)' --from "$window_from" --to "$window_to") || exit 1
echo "up_width_ps = $up_width"
echo "dn_width_ps = $dn_width"
echo "lockwin = $(calc "$flag > $vdd / 2 ? 1 : 0")"

# skew at the detector pins, fb after ref
skew=$(pll_figure final_error_ps lock pfdcp_lock.txt 'v(refo)' 'v(fb)' --last $measured --window-ps 100 --level "$level") || exit 1
# net charge per cycle into each held output, over whole cycles
charge_from=$(calc "$start + ($lock_cycles - $measured - 0.5) * $period")
charge_to=$(calc "$charge_from + $measured * $period")
charge_p=$(pll_figure integral integral pfdcp_lock.txt 'i(vholdp)' --from "$charge_from" --to "$charge_to") || exit 1
charge_i=$(pll_figure integral integral pfdcp_lock.txt 'i(vholdi)' --from "$charge_from" --to "$charge_to") || exit 1
# The integral node sets the lock point: the loop settles where its net
# charge is zero, so the offset is taken from the integral pump.
zero_i_ps=$(calc "$skew - $charge_i / $measured / $ii * 1e12")
zero_p_ps=$(calc "$skew - $charge_p / $measured / $ip * 1e12")
echo "skew_ps = $skew"
echo "charge_i_fc = $(calc "$charge_i / $measured * 1e15")"
echo "charge_p_fc = $(calc "$charge_p / $measured * 1e15")"
echo "static_phase_p_ps = $(calc "$zero_p_ps < 0 ? -($zero_p_ps) : $zero_p_ps")"
echo "static_phase_ps = $(calc "$zero_i_ps < 0 ? -($zero_i_ps) : $zero_i_ps")"

# flag with the reference 400 ps ahead
{
    deck_head "pfdcp 400 ps offset"
    deck_clocks "$(calc "$shift_s + 400e-12")"
    deck_pumps_held
    deck_tran 5 pfdcp_offset.txt "v(refo) v(fb) v(lockwin)"
} > pfdcp_offset.sp
run_deck pfdcp_offset
flag=$(pll_figure mean mean pfdcp_offset.txt 'v(lockwin)' --from "$(calc "$start + 4 * $period")" --to "$(calc "$start + 5 * $period")") || exit 1
echo "lockwin_offset = $(calc "$flag > $vdd / 2 ? 1 : 0")"

# oscillator gain at the lock point
fp_high=$(vco_point "$preset_band" "$preset_vi" "$(calc "$vcm + 0.1")")
kvi=$preset_kvi
kvp=$(calc "($fp_high - $preset_f) / 0.1")
echo "kv_band = $preset_band"
echo "kv_vtune_i = $preset_vi"
echo "kvp_mhz_per_v = $(calc "$kvp / 1e6")"
echo "kvi_mhz_per_v = $(calc "$kvi / 1e6")"

# ripple on the filter at the zero-charge offset
ripple_cycles=24
{
    deck_head "pfdcp ripple in lock"
    deck_clocks "$(calc "$shift_s + ($zero_i_ps - $skew) * 1e-12")"
    deck_pumps_filter
    deck_tran $ripple_cycles pfdcp_ripple.txt "v(vtune_p) v(vtune_i)"
} > pfdcp_ripple.sp
run_deck pfdcp_ripple
spur_from=$(calc "$start + ($ripple_cycles - 4.5) * $period")
"$meas" spur pfdcp_ripple.txt 'v(vtune_p)' 'v(vtune_i)' --kvp "$kvp" --kvi "$kvi" --fref "$fref" \
    --from "$spur_from" --cycles 4 > pfdcp_spur.txt || fail "pllmeas spur failed"
cat pfdcp_spur.txt
