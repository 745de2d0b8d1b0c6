#!/bin/sh
# pfdcp: detector, pumps and loop filter in lock, with the oscillator gain at the same corner

set -u
. benches/lib.sh
. benches/band_search.sh
enter_run_folder

vdd=$SIGNOFF_VDD
fref=$SIGNOFF_FREF
period=$(awk -v f="$fref" 'BEGIN { printf "%.6e", 1 / f }')
target=$(calc "32 * $fref")

# preset code near 1.5 mA, the edge of the first reference pulse, and the crossover
preset=19
start=1e-9
crossover=3.5e6

# A mismatch sample is read only for static_phase_ps, so it runs just the lock point, Ii, the
# alignment and the lock run. The other rows are judged at the corners.
sampled=false
[ -n "${SIGNOFF_SEED:-}" ] && sampled=true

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
$(bias_lines)

* pump codes and calibration mode
.param code=$preset calup=0 caldn=0
$(code_lines)
vcalup cal_up 0 {vdd*calup}
vcaldn cal_dn 0 {vdd*caldn}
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
ven cp_en 0 {vdd}
xpfd refo fb up upb dn dnb lockwin lockwin_clr cp_en vdd 0 pfd
xflagload flag_load lockwin vdd 0 sg13g2_inv_1
EOF
}

# The detector alone, for the clock path delays and the flag's window. Its outputs
# see the gates of the steering switches of cpp and cpi (sizes copied from them).
deck_detector() {
    cat <<EOF
$1
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
vdd vdd 0 {vdd}
EOF
    deck_clocks "$2"
    cat <<'EOF'

* steering gates of both pumps
vgate gate_channel 0 {vdd/2}
xlupp gate_channel up gate_channel vdd sg13_lv_pmos w=120u l=0.13u ng=24
xlupi gate_channel up gate_channel vdd sg13_lv_pmos w=5u l=0.13u ng=1
xlupbp gate_channel upb gate_channel vdd sg13_lv_pmos w=120u l=0.13u ng=24
xlupbi gate_channel upb gate_channel vdd sg13_lv_pmos w=4u l=0.13u ng=1
xldnp gate_channel dn gate_channel 0 sg13_lv_nmos w=60u l=0.13u ng=12
xldni gate_channel dn gate_channel 0 sg13_lv_nmos w=4u l=0.13u ng=1
xldnbp gate_channel dnb gate_channel 0 sg13_lv_nmos w=60u l=0.13u ng=12
xldnbi gate_channel dnb gate_channel 0 sg13_lv_nmos w=5u l=0.13u ng=1
EOF
}

# pumps with outputs held at the lock point, or driving the loop filter
deck_pumps_held() {
    cat <<EOF

* pumps, outputs held at the lock point
vholdp vtune_p 0 $rest
vholdi vtune_i 0 $preset_vi
xcpp up upb dn dnb ip0 ip1 ip2 ip3 ip4 cal_up cal_dn vtune_p itrim ib_cp vddcp 0 cpp
xcpi up upb dn dnb itrim vtune_i vddcp 0 cpi
EOF
}

deck_pumps_filter() {
    cat <<EOF

* pumps into the loop filter
vhold vi_hold 0 0
xcpp up upb dn dnb ip0 ip1 ip2 ip3 ip4 cal_up cal_dn vtune_p itrim ib_cp vddcp 0 cpp
xcpi up upb dn dnb itrim vtune_i vddcp 0 cpi
xfilter vtune_p vtune_i vi_hold vdd 0 cpfilter
.ic v(vtune_p)=$rest v(vtune_i)=$preset_vi v(xfilter.vmid)={vdd/2}
EOF
}

# transient with wrdata of the listed vectors: deck_tran CYCLES FILE VECTORS
# A 10 ps step limit gives the same zero-charge offset as 5 ps to 0.1 ps at tt, in a third of the time.
deck_tran() {
    stop=$(calc "$start + $1 * $period")
    cat <<EOF

.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran 2p $stop 0 10p
wrdata $2 $3
.endc
.end
EOF
}

# Oscillator loaded by its divider, stepped through levels in one run. Each argument after the
# name is BAND:VTUNE_I:VTUNE_P:NANOSECONDS. Prints the frequency of each level, one a line,
# taken over its last 2.5 ns.
vco_staircase() {
    deck=$1
    shift
    echo "$@" | tr ' ' '\n' | awk -F: -v vdd="$vdd" '
        {
            t1 = t0 + $4 * 1e-9
            for (k = 0; k < 3; k++) {
                bit = int($1 / 2 ^ k) % 2
                band[k] = band[k] sprintf(" %.4g %g %.4g %g", t0 + (NR > 1) * 0.1e-9, bit * vdd, t1, bit * vdd)
            }
            vi = vi sprintf(" %.4g %s %.4g %s", t0 + (NR > 1) * 0.1e-9, $2, t1, $2)
            vp = vp sprintf(" %.4g %s %.4g %s", t0 + (NR > 1) * 0.1e-9, $3, t1, $3)
            window = window sprintf("%.4g %.4g\n", t1 - 2.5e-9, t1)
            t0 = t1
        }
        END {
            for (k = 0; k < 3; k++) printf "vband%d band%d 0 pwl(%s)\n", k, k, band[k]
            printf "vvi vi 0 pwl(%s)\nvvp vp 0 pwl(%s)\n", vi, vp
            printf ".tran 2.5p %.4g 0 2.75p\n", t0
            printf "%s", window > "'"$deck"'.windows"
        }' > "$deck.levels" || fail "bad levels for $deck"
    cat > "$deck.sp" <<EOF
* oscillator staircase
$(loaded_oscillator)
$(cat "$deck.levels")
.ic v(tankp)={vdd/2+0.01} v(tankn)={vdd/2-0.01} v(xqdiv.mp)={vdd} v(xqdiv.mn)={vdd-0.4}
+ v(xqdiv.sp)={vdd} v(xqdiv.sn)={vdd-0.4}
.options method=trap rshunt=1e10
.control
set wr_singlescale
set wr_vecnames
run
wrdata $deck.txt v(tankp) v(tankn)
.endc
.end
EOF
    run_deck "$deck"
    while read -r from to; do
        pll_figure freq_hz freq "$deck.txt" "v(tankp):v(tankn)" --from "$from" --to "$to" || exit 1
    done < "$deck.windows"
}


# filter rest and DC resistance, pumps off
{
    deck_head "pfdcp filter at rest"
    cat <<'EOF'

* pumps off, a test current into vtune_p
.param itest=0
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vhold vi_hold 0 0
vholdi vtune_i 0 {vdd/2}
itest 0 vtune_p {itest}
xcpp up upb dn dnb ip0 ip1 ip2 ip3 ip4 cal_up cal_dn vtune_p itrim ib_cp vddcp 0 cpp
xcpi up upb dn dnb itrim vtune_i vddcp 0 cpi
xfilter vtune_p vtune_i vi_hold vdd 0 cpfilter

.control
op
let v0 = v(vtune_p)
echo "rest = $&v0"
alterparam itest = 10u
reset
op
let v1 = v(vtune_p)
echo "loaded = $&v1"
.endc
.end
EOF
} > pfdcp_rest.sp
run_deck pfdcp_rest
rest=$(value_of rest pfdcp_rest.log) || exit 1
loaded=$(value_of loaded pfdcp_rest.log) || exit 1
rdc=$(calc "($loaded - $rest) / 10e-6")
echo "filter_vrest_v = $rest"
echo "filter_rdc_ohm = $rdc"

# Lock point of the band nearest 32 fref, with vtune_p at the filter's rest. The band comes from
# a binary search at vtune_i = 0.6 V, and the lock point from a staircase in that band (0.6 V and
# two points 0.15 and 0.3 V towards the target, then vtune_p 0.1 V up). The integral pump is held
# at this vtune_i, because its mismatch depends on where the loop settles.
# The search levels only pick the band and the side of the target, because the lock-point
# staircase starts afresh in that band and measures it again.
band_search pfdcp_bands 0.6 "$rest" "$target"
preset_band=$search_band
direction=$(calc "$search_freq > $target ? -1 : 1")
v1=$(calc "0.6 + 0.15 * $direction")
v2=$(calc "0.6 + 0.3 * $direction")
if $sampled; then
    # A sample needs only its lock point. The chord from 0.6 V to the first point puts it within
    # 1.4 mV of the quadratic's, which moved static_phase_ps by 0.26 ps at most in ten samples.
    vco_staircase pfdcp_lockpoint "$preset_band:0.6:$rest:25" "$preset_band:$v1:$rest:15" > pfdcp_lockpoint.freq || exit 1
    set -- $(cat pfdcp_lockpoint.freq)
    [ $# -eq 2 ] || fail "lock-point staircase gave $# of 2 frequencies"
    preset_vi=$(awk -v x1="$v1" -v y0="$1" -v y1="$2" -v t="$target" 'BEGIN {
        x = 0.6 + (t - y0) * (x1 - 0.6) / (y1 - y0)
        if (x < 0.1) x = 0.1
        if (x > 1.1) x = 1.1
        printf "%.5f", x }') || exit 1
    echo "kv_band = $preset_band"
    echo "kv_vtune_i = $preset_vi"
else
    vco_staircase pfdcp_lockpoint "$preset_band:0.6:$rest:25" "$preset_band:$v2:$rest:15" \
        "$preset_band:$v1:$rest:15" "$preset_band:$v1:$(calc "$rest + 0.1"):8" > pfdcp_lockpoint.freq || exit 1
    set -- $(cat pfdcp_lockpoint.freq)
    [ $# -eq 4 ] || fail "lock-point staircase gave $# of 4 frequencies"
    f0=$1 f2=$2 f1=$3 fp=$4

    # Quadratic through the three points, solved for the target by Newton steps from the chord.
    solution=$(awk -v x0=0.6 -v x1="$v1" -v x2="$v2" -v y0="$f0" -v y1="$f1" -v y2="$f2" -v t="$target" 'BEGIN {
        a = ((y2 - y0) / (x2 - x0) - (y1 - y0) / (x1 - x0)) / (x2 - x1)
        b = (y1 - y0) / (x1 - x0) - a * (x1 + x0)
        c = y0 - a * x0 * x0 - b * x0
        x = x0 + (t - y0) * (x2 - x0) / (y2 - y0)
        for (k = 0; k < 20; k++) x -= (a * x * x + b * x + c - t) / (2 * a * x + b)
        if (x < 0.1) x = 0.1
        if (x > 1.1) x = 1.1
        printf "%.5f %.6e\n", x, 2 * a * x + b }') || exit 1
    set -- $solution
    preset_vi=$1
    kvi=$2
    kvp=$(calc "($fp - $f1) / 0.1")
    echo "kv_band = $preset_band"
    echo "kv_vtune_i = $preset_vi"
    echo "kvp_mhz_per_v = $(calc "$kvp / 1e6")"
    echo "kvi_mhz_per_v = $(calc "$kvi / 1e6")"
fi

# pump currents, range, ratio, mismatch, compliance and supply
# Codes, output levels and steering are set with alter, which needs no new parse of the deck.
# Each operating point is echoed on its own because vectors do not survive
# the next plot, so the shell does the arithmetic.
cal_code() {
    for bit in 0 1 2 3 4; do
        echo "  alter vip$bit dc = $(calc "$vdd * $((($1 >> bit) & 1))")"
    done
}
cal_mode() {
    echo "  alter vcalup dc = $(calc "$vdd * $1")"
    echo "  alter vcaldn dc = $(calc "$vdd * $2")"
}
steer() {
    echo "  alter vup dc = $(calc "$vdd * $1")"
    echo "  alter vupb dc = $(calc "$vdd * (1 - $1)")"
    echo "  alter vdn dc = $(calc "$vdd * $2")"
    echo "  alter vdnb dc = $(calc "$vdd * (1 - $2)")"
}
pump_point() {
    cal_code $1
    echo "  alter vholdp dc = $2"
    steer 1 0
    echo "  op"
    echo "  let p = i(vholdp)"
    echo "  let q = i(vholdi)"
    echo "  echo \"up $1 $2 = \$&p\""
    echo "  echo \"upi $1 $2 = \$&q\""
    steer 0 1
    echo "  op"
    echo "  let p = -i(vholdp)"
    echo "  let q = -i(vholdi)"
    echo "  echo \"dn $1 $2 = \$&p\""
    echo "  echo \"dni $1 $2 = \$&q\""
}
{
    deck_head "pfdcp pump currents"
    cat <<EOF

* steering inputs and held outputs
.param upon=1 dnon=0 vout=$rest
vup up 0 {vdd*upon}
vupb upb 0 {vdd*(1-upon)}
vdn dn 0 {vdd*dnon}
vdnb dnb 0 {vdd*(1-dnon)}
vholdp vtune_p 0 {vout}
vholdi vtune_i 0 $preset_vi
xcpp up upb dn dnb ip0 ip1 ip2 ip3 ip4 cal_up cal_dn vtune_p itrim ib_cp vddcp 0 cpp
xcpi up upb dn dnb itrim vtune_i vddcp 0 cpi

.control
EOF
    if $sampled; then
        pump_point $preset $rest
    else
        for c in 0 $preset 31; do
            for v in $rest 0.35 0.85; do
                pump_point $c $v
            done
        done

        # integral pump over the usable range of vtune_i
        cal_code $preset
        echo "  alter vholdp dc = $rest"
        steer 1 0
        echo "  dc vholdi 0.3 0.9 0.01"
        echo "  let current = i(vholdi)"
        echo "  wrdata pfdcp_cpi_up.txt current"
        steer 0 1
        echo "  dc vholdi 0.3 0.9 0.01"
        echo "  let current = -i(vholdi)"
        echo "  wrdata pfdcp_cpi_dn.txt current"

        steer 0 0
        echo "  op"
        echo "  let s = -i(vddcp)"
        echo "  echo \"supply = \$&s\""
    fi
    echo ".endc"
    echo ".end"
} > pfdcp_dc.sp
run_deck pfdcp_dc

current() {
    awk -v n="$1" -v c="$2" -v v="$3" '$1 == n && $2 == c && $3 + 0 == v + 0 && $4 == "=" { x = $5 }
        END { if (x == "") exit 1; print x }' pfdcp_dc.log || fail "no $1 current at code $2, $3 V in pfdcp_dc.log"
}
upp=$(current up $preset "$rest") || exit 1
dnp=$(current dn $preset "$rest") || exit 1
upi=$(current upi $preset "$rest") || exit 1
dni=$(current dni $preset "$rest") || exit 1
ip=$(calc "($upp + $dnp) / 2")
ii=$(calc "($upi + $dni) / 2")
echo "ip_ma = $(calc "$ip * 1e3")"
echo "ip_code = $preset"
echo "ii_ua = $(calc "$ii * 1e6")"
echo "ii_ip_ratio = $(calc "$ii / $ip")"
echo "mismatch_p_pct = $(calc "100 * ($upp - $dnp) / $ip")"
echo "mismatch_i_pct = $(calc "100 * ($upi - $dni) / $ii")"
if ! $sampled; then
    up0=$(current up 0 "$rest") || exit 1
    dn0=$(current dn 0 "$rest") || exit 1
    up31=$(current up 31 "$rest") || exit 1
    dn31=$(current dn 31 "$rest") || exit 1
    uphigh=$(current up 31 0.85) || exit 1
    dnlow=$(current dn 31 0.35) || exit 1
    supply=$(value_of supply pfdcp_dc.log) || exit 1
    echo "ip_min_ma = $(calc "($up0 + $dn0) / 2 * 1e3")"
    echo "ip_max_ma = $(calc "($up31 + $dn31) / 2 * 1e3")"
    range=$(paste pfdcp_cpi_up.txt pfdcp_cpi_dn.txt | awk '$1 ~ /^[-+]?[0-9]/ && NF >= 4 {
            m = 200 * ($2 - $4) / ($2 + $4); if (m < 0) m = -m; if (m > worst) worst = m; n++ }
        END { if (n < 61) exit 1; print worst }') || fail "short integral pump sweep in pfdcp_cpi_up.txt"
    echo "mismatch_i_range_pct = $range"
    echo "comply_up_pct = $(calc "100 * $uphigh / $up31")"
    echo "comply_dn_pct = $(calc "100 * $dnlow / $dn31")"
    echo "pump_supply_ma = $(calc "$supply * 1e3")"
fi

# Alignment: delay of each clock path to the detector. The run stops half a cycle after the
# edges of the second cycle, which are the ones measured.
{
    deck_detector "pfdcp clock path delays" 0
    deck_tran 1.5 pfdcp_align.txt "v(refsrc) v(refo) v(fbsrc) v(fb)"
} > pfdcp_align.sp
run_deck pfdcp_align

# Edge times are taken in the second cycle, after the first reset settles. The window holds one
# edge of each clock, so they are read as single events rather than as clocks.
edge_in_cycle() {
    from=$(calc "$start + $period - 0.3e-9")
    to=$(calc "$start + 2 * $period - 0.3e-9")
    "$meas" events pfdcp_align.txt "$1" --from "$from" --to "$to" --level "$(calc "$vdd / 2")" |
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

# in lock, pump outputs held at the lock point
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
# The rest is read at the corners only.
$sampled && exit 0

# calibration mode: DC sweeps of vtune_p at three codes, and the current at rest for every code
{
    deck_head "pfdcp calibration mode"
    cat <<EOF

* loop open, calibration sources into a held vtune_p
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vholdp vtune_p 0 $rest
vholdi vtune_i 0 $preset_vi
xcpp up upb dn dnb ip0 ip1 ip2 ip3 ip4 cal_up cal_dn vtune_p itrim ib_cp vddcp 0 cpp
xcpi up upb dn dnb itrim vtune_i vddcp 0 cpi

.control
EOF
    for c in 0 $preset 31; do
        cal_code $c
        cal_mode 1 0
        echo "  dc vholdp 0.2 1.0 0.01"
        echo "  let current = i(vholdp)"
        echo "  wrdata pfdcp_cal_up_$c current"
        cal_mode 0 1
        echo "  dc vholdp 0.2 1.0 0.01"
        echo "  let current = -i(vholdp)"
        echo "  wrdata pfdcp_cal_dn_$c current"
    done
    c=0
    while [ $c -lt 32 ]; do
        cal_code $c
        cal_mode 1 0
        echo "  op"
        echo "  let p = i(vholdp)"
        echo "  echo \"calup $c = \$&p\""
        cal_mode 0 1
        echo "  op"
        echo "  let p = -i(vholdp)"
        echo "  echo \"caldn $c = \$&p\""
        c=$((c + 1))
    done
    echo ".endc"
    echo ".end"
} > pfdcp_cal.sp
run_deck pfdcp_cal

# Range of vtune_p over which a calibration current stays within 2% of its value at rest,
# from the sweep in file $1, printed as "LOW HIGH". An edge that the sweep does not reach is
# given as the end of the sweep.
cal_range() {
    awk -v r="$rest" '$1 ~ /^[-+]?[0-9]/ && NF >= 2 { n++; v[n] = $1; i[n] = $2 }
        END {
            if (n < 60) exit 1
            for (k = 1; k < n && v[k + 1] <= r; k++) ;
            mid = i[k] + (i[k + 1] - i[k]) * (r - v[k]) / (v[k + 1] - v[k])
            low = v[1]
            for (j = k; j >= 1; j--) {
                e = i[j] / mid - 1; if (e < 0) e = -e
                if (e > 0.02) { p = i[j + 1] / mid - 1; if (p < 0) p = -p
                    low = v[j + 1] - (v[j + 1] - v[j]) * (0.02 - p) / (e - p); break }
            }
            high = v[n]
            for (j = k + 1; j <= n; j++) {
                e = i[j] / mid - 1; if (e < 0) e = -e
                if (e > 0.02) { p = i[j - 1] / mid - 1; if (p < 0) p = -p
                    high = v[j - 1] + (v[j] - v[j - 1]) * (0.02 - p) / (e - p); break }
            }
            print low, high
        }' "$1" || fail "short calibration sweep in $1"
}
low=0
high=2
for c in 0 $preset 31; do
    for side in up dn; do
        edges=$(cal_range pfdcp_cal_${side}_$c) || exit 1
        set -- $edges
        low=$(calc "$1 > $low ? $1 : $low")
        high=$(calc "$2 < $high ? $2 : $high")
    done
done
largest=$(awk '$1 == "calup" && $3 == "=" { u[$2] = $4 } $1 == "caldn" && $3 == "=" { d[$2] = $4 }
    END { for (c = 0; c < 32; c++) { if (!(c in u) || !(c in d)) exit 1
            if (u[c] > up) up = u[c]; if (d[c] > dn) dn = d[c] }
          print up, dn }' pfdcp_cal.log) || fail "calibration currents missing in pfdcp_cal.log"
set -- $largest
swing_up=$(calc "$1 * $rdc")
swing_dn=$(calc "$2 * $rdc")
calup=$(awk -v c="$preset" '$1 == "calup" && $2 == c && $3 == "=" { print $4 }' pfdcp_cal.log)
caldn=$(awk -v c="$preset" '$1 == "caldn" && $2 == c && $3 == "=" { print $4 }' pfdcp_cal.log)
echo "cal_fraction = $(calc "($calup + $caldn) / 2 / $ip")"
echo "cal_range_low_v = $low"
echo "cal_range_high_v = $high"
echo "cal_swing_v = $(calc "$swing_up > $swing_dn ? $swing_up : $swing_dn")"
margin_up=$(calc "$high - $rest - $swing_up")
margin_dn=$(calc "$rest - $swing_dn - $low")
echo "cal_margin_v = $(calc "$margin_up < $margin_dn ? $margin_up : $margin_dn")"

# Impedance that the proportional pump sees at the crossover, both pumps on, then both idle
# (steered to their dumps), as they are for most of a cycle in lock. Ideal 1 H chokes
# hold both outputs at the lock point without loading them at the crossover (22 MOhm).
{
    deck_head "pfdcp filter impedance"
    cat <<EOF

* both pumps on, outputs held at the lock point through chokes
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
vhold vi_hold 0 0
lchokep vtune_p restp 1
vrestp restp 0 $rest
lchokei vtune_i resti 1
vresti resti 0 $preset_vi
iprobe 0 vtune_p dc 0 ac 1
xcpp up upb dn dnb ip0 ip1 ip2 ip3 ip4 cal_up cal_dn vtune_p itrim ib_cp vddcp 0 cpp
xcpi up upb dn dnb itrim vtune_i vddcp 0 cpi
xfilter vtune_p vtune_i vi_hold vdd 0 cpfilter

.control
ac lin 1 $crossover $crossover
let z = mag(v(vtune_p))
let angle = 180 / pi * cph(v(vtune_p))
echo "zmag = \$&z"
echo "zphase = \$&angle"
alter vup dc = 0
alter vupb dc = $vdd
alter vdn dc = 0
alter vdnb dc = $vdd
ac lin 1 $crossover $crossover
let z = mag(v(vtune_p))
echo "zidle = \$&z"
.endc
.end
EOF
} > pfdcp_filter.sp
run_deck pfdcp_filter
zmag=$(value_of zmag pfdcp_filter.log) || exit 1
zphase=$(value_of zphase pfdcp_filter.log) || exit 1
zidle=$(value_of zidle pfdcp_filter.log) || exit 1
echo "zp_fc_ohm = $zmag"
echo "zp_fc_deg = $zphase"
echo "zp_fc_idle_ohm = $zidle"

# Flag with the reference $1 seconds ahead, from the detector alone over one cycle after the
# clear: sets flag to 1 when the flag is set at its end. The flag is sticky, and a second cycle
# gave the same flag at every offset of the bisections at tt, ss and ff.
flag_at() {
    name=pfdcp_flag_$(calc "$1 * 1e12" | tr '.' 'p')
    {
        deck_detector "pfdcp flag at an offset" "$(calc "$shift_s + $1")"
        deck_tran 1 $name.txt "v(lockwin)"
    } > $name.sp
    run_deck $name
    mean=$(pll_figure mean mean $name.txt 'v(lockwin)' --from "$(calc "$start + 0.5 * $period")" --to "$(calc "$start + $period")") || exit 1
    flag=$(calc "$mean > $vdd / 2 ? 1 : 0")
}

# flag at 400 ps, then the least offset that sets it, by bisection to 12.5 ps
flag_at 400e-12
echo "lockwin_offset = $flag"
if [ "$flag" = 1 ]; then
    clear_ps=0
    set_ps=400
else
    flag_at 800e-12
    [ "$flag" = 1 ] || fail "the lock-window flag is not set even with the reference 800 ps ahead"
    clear_ps=400
    set_ps=800
fi
while [ "$(calc "$set_ps - $clear_ps > 13")" = 1 ]; do
    middle_ps=$(calc "($set_ps + $clear_ps) / 2")
    flag_at "$(calc "$middle_ps * 1e-12")"
    if [ "$flag" = 1 ]; then
        set_ps=$middle_ps
    else
        clear_ps=$middle_ps
    fi
done
echo "lockwin_window_ps = $set_ps"

# Ripple on the filter at the zero-charge offset. The filter settles in a few Rp Cp (7.5 ns), so
# six cycles lead up to the four that are measured.
ripple_cycles=10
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

# supply ripple
# 10 mV peak at fref on vdd, in the band and at the lock point found above. vtune_i sits on Ci
# and vtune_p on Rp and Cp of the real filter, with both pumps idle, so each path filters the
# ripple as it does in the loop. The frequency is read cycle by cycle from the tank's zero
# crossings over the last four ripple periods, and a sine at fref plus a line is fitted to it.
# The sideband is that of the 3.6 GHz outputs, half the deviation at the tank, as narrowband
# FM. The amplitude modulation that the ripple also makes is not in it.
if ! $sampled; then
    ripple_stop=$(calc "15e-9 + 4.2 * $period")
    set -- $(bits "$preset_band" 3)
    cat > pfdcp_supply.sp <<EOF
* oscillator with supply ripple, tuned through the loop filter
$(loaded_oscillator "sin({vdd} 10m $fref)")
vband0 band0 0 {$1*vdd}
vband1 band1 0 {$2*vdd}
vband2 band2 0 {$3*vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vhold vi_hold 0 0
.param code=$preset calup=0 caldn=0
$(code_lines)
vcalup cal_up 0 0
vcaldn cal_dn 0 0
xcpp up upb dn dnb ip0 ip1 ip2 ip3 ip4 cal_up cal_dn vp itrim ib_cp vdd 0 cpp
xcpi up upb dn dnb itrim vi vdd 0 cpi
xfilter vp vi vi_hold vdd 0 cpfilter
.ic v(tankp)={vdd/2+0.01} v(tankn)={vdd/2-0.01} v(xqdiv.mp)={vdd} v(xqdiv.mn)={vdd-0.4}
+ v(xqdiv.sp)={vdd} v(xqdiv.sn)={vdd-0.4} v(vi)=$preset_vi v(vp)=$rest
.options method=trap rshunt=1e10
.control
set wr_singlescale
set wr_vecnames
tran 2.5p $ripple_stop 0 2.75p
wrdata pfdcp_supply.txt v(tankp) v(tankn)
.endc
.end
EOF
    run_deck pfdcp_supply
    "$meas" edges pfdcp_supply.txt 'v(tankp):v(tankn)' --from "$(calc "$ripple_stop - 4 * $period")" \
        --to "$ripple_stop" > pfdcp_supply.edges || fail "pllmeas edges failed on pfdcp_supply.txt"
    awk -v fref="$fref" '
        function solve(n,    i, j, k, factor) {
            for (i = 1; i <= n; i++)
                for (j = i + 1; j <= n; j++) {
                    factor = m[j, i] / m[i, i]
                    for (k = i; k <= n + 1; k++) m[j, k] -= factor * m[i, k]
                }
            for (i = n; i >= 1; i--) {
                x[i] = m[i, n + 1]
                for (j = i + 1; j <= n; j++) x[i] -= m[i, j] * x[j]
                x[i] /= m[i, i]
            }
        }
        $1 == "edge" { count++; edge[count] = $3 }
        END {
            if (count < 100) exit 1
            pi = atan2(0, -1)
            for (e = 2; e <= count; e++) {
                t = 0.5 * (edge[e] + edge[e - 1]) - edge[1]
                f = 1 / (edge[e] - edge[e - 1])
                basis[1] = 1
                basis[2] = t * fref
                basis[3] = sin(2 * pi * fref * t)
                basis[4] = cos(2 * pi * fref * t)
                for (i = 1; i <= 4; i++) {
                    for (j = 1; j <= 4; j++) m[i, j] += basis[i] * basis[j]
                    m[i, 5] += basis[i] * f
                }
            }
            solve(4)
            deviation = sqrt(x[3] ^ 2 + x[4] ^ 2)
            printf "ripple_fm_tank_mhz = %.6g\n", deviation / 1e6
            printf "ripple_spur_dbc = %.6g\n", 20 * log(0.5 * deviation / (2 * fref)) / log(10)
        }' pfdcp_supply.edges || fail "too few tank cycles in pfdcp_supply.txt"
fi
