# Block measurements of the loop model at the corner, and the model run (sourced after lib.sh)

model_ndiv=32
model_ip_code=${preset_ip_code:-19}

# The oscillator's frequency settles with a tail of about 6 ns after a tuning step (the divider's
# clock coupling and the gate biases of the tank). Each flat of a staircase is read by fitting
# that tail, so a flat can be 2.5 ns long instead of the 20 ns that a plain average would need.
# A band switch also leaves a fast transient of either sign for about 1 ns, so the fit of that
# flat starts 1.5 ns after the switch.
model_tau=6e-9
model_first_flat=9e-9
model_band_flat=3.5e-9
model_flat=2.5e-9
model_skip=0.5e-9
model_divider_stop=10e-9
model_divider_settle=1.5e-9
model_vtune_i_grid="0.3 0.5 0.7 0.9"
# vtune_p points either side of its rest at vdd/2, so that the model's local slope at the rest
# point is the secant over the grid and not half of it at the grid's edge
model_vtune_p_step=0.1

# Prints the other temperature extreme for the hold case.
model_other_temp() {
    case $SIGNOFF_PROCESS in
        ff) echo 125 ;;
        *) echo -40 ;;
    esac
}

# Starts a deck in background; model_wait collects them.
model_jobs=""
model_spawn() {
    ( run_deck "$1" ) &
    model_jobs="$model_jobs $!"
}
model_wait() {
    status=0
    for job in $model_jobs; do
        wait "$job" || status=1
    done
    model_jobs=""
    [ $status -eq 0 ] || fail "a model deck failed (see the logs in $SIGNOFF_DIR)"
}

# Filter: impedances from .ac with both pumps enabled and idle on their nodes, the rest level from
# .op, and the hold level and switch from two forced points with vi_hold set.
measure_filter() {
    file=$1
    fc=3.5e6
    cat > model_filter.sp <<EOF
* model filter impedance and hold switch
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
vdd vdd 0 {vdd}
$(bias_lines)
.param code=$model_ip_code hold=0 acp=1 aci=0
$(code_lines)
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vcalup cal_up 0 0
vcaldn cal_dn 0 0
vhold vi_hold 0 {vdd*hold}
xcpp up upb dn dnb ip0 ip1 ip2 ip3 ip4 cal_up cal_dn vtune_p itrim ib_cp vdd 0 cpp
xcpi up upb dn dnb itrim vtune_i vdd 0 cpi
xfilter vtune_p vtune_i vi_hold vdd 0 cpfilter
xwvp vtune_p 0 cparasitic c=20f
xwvi vtune_i 0 cparasitic c=20f

* The integral node floats with vi_hold low, so a bench resistor gives it a DC point. The same
* resistor, made 1 Ohm, forces the node for the hold switch.
.param rforce=1e9
rforce vtune_i force {rforce}
vforce force 0 {vdd/2}
iacp 0 vtune_p dc 0 ac {acp}
iaci 0 vtune_i dc 0 ac {aci}

.control
set wr_singlescale
set wr_vecnames
op
let rest = v(vtune_p)
echo "rest = \$&rest"
ac dec 5 10k 1g
let zre = real(v(vtune_p))
let zim = imag(v(vtune_p))
wrdata model_filter_z.txt zre zim
ac lin 1 $fc $fc
let yp = 1 / v(vtune_p)
let gp = real(yp)
let bp = imag(yp)
echo "yp = \$&gp \$&bp"
alterparam acp = 0
alterparam aci = 1
reset
ac lin 1 $fc $fc
let yi = 1 / v(vtune_i)
let bi = imag(yi)
echo "yi = \$&bi"
alterparam aci = 0
alterparam hold = 1
alterparam rforce = 1
reset
dc vforce $(calc "$SIGNOFF_VDD / 2 - 0.05") $(calc "$SIGNOFF_VDD / 2 + 0.05") 0.1
let ifo = -i(vforce)
wrdata model_force.txt ifo
.endc
.end
EOF
    run_deck model_filter
    rest=$(awk '$1 == "rest" && $2 == "=" { print $3 }' model_filter.log)
    set -- $(awk '$1 == "yp" && $2 == "=" { print $3, $4 }' model_filter.log)
    gp=${1:-}
    bp=${2:-}
    bi=$(awk '$1 == "yi" && $2 == "=" { print $3 }' model_filter.log)
    set -- $(awk 'NR > 1 && NF >= 2 { printf "%s %s ", $1, $2 }' model_force.txt)
    [ -n "$rest" ] && [ -n "$gp" ] && [ -n "$bp" ] && [ -n "$bi" ] && [ $# -eq 4 ] ||
        fail "model_filter.log lacks a filter figure"
    filter_rp=$(calc "1 / $gp")
    filter_cp=$(calc "$bp / (2 * 3.14159265358979 * $fc)")
    filter_ci=$(calc "$bi / (2 * 3.14159265358979 * $fc)")
    filter_rhold=$(calc "($3 - $1) / ($4 - $2) - 1")
    filter_vmid=$(calc "$1 - $2 * $filter_rhold")
    filter_vrest=$rest
    [ "$(calc "$filter_rp > 0 && $filter_cp > 0 && $filter_ci > 0 && $filter_rhold > 0")" = 1 ] ||
        fail "the filter fit gave a value that is not positive"
    {
        echo "# filter as a Thevenin Rp to vrest with Cp, fitted to the admittance at $fc Hz"
        echo "filter_rp_ohm $filter_rp"
        echo "filter_vrest_v $filter_vrest"
        echo "filter_cp_f $filter_cp"
        echo "filter_ci_f $filter_ci"
        echo "filter_vmid_v $filter_vmid"
        echo "filter_rhold_ohm $filter_rhold"
        awk 'NR > 1 && NF >= 3 { print "filter_z", $1, $2, $3 }' model_filter_z.txt
    } >> "$file"
    [ "$(grep -c '^filter_z ' "$file")" -ge 20 ] || fail "too few filter_z points in model_filter_z.txt"
}


# Pumps: DC sweeps of the held output for every code. cpp and cpi are held at the same voltage,
# so each sweep gives both tables. In calibration the detector is idle and both main sources
# steer into their dumps, as they do here.
# The code is the outer sweep of each analysis, decoded into its bits by the bench, because the
# integral pump's operating point needs gmin stepping from scratch and a new analysis for every
# code would spend most of its time there.
measure_pumps() {
    file=$1
    vdd=$SIGNOFF_VDD
    top=$(calc "0.1 * int(($vdd - 0.1) / 0.1 + 1e-6)")
    bit_sources=$(for k in 0 1 2 3 4; do
        echo "bip$k ip$k 0 V = $vdd * (floor(floor(v(code) + 0.5) / $((1 << k))) - 2 * floor(floor(v(code) + 0.5) / $((2 << k))))"
    done)
    cat > model_pumps.sp <<EOF
* model pump tables
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
vdd vdd 0 {vdd}
$(bias_lines)
vcode code 0 0
$bit_sources
vup up 0 0
vupb upb 0 $vdd
vdn dn 0 0
vdnb dnb 0 $vdd
vcalup cal_up 0 0
vcaldn cal_dn 0 0
vholdp vtune_p 0 {vdd/2}
eholdi copy 0 vtune_p 0 1
vholdi vtune_i copy 0
xcpp up upb dn dnb ip0 ip1 ip2 ip3 ip4 cal_up cal_dn vtune_p itrim ib_cp vdd 0 cpp
xcpi up upb dn dnb itrim vtune_i vdd 0 cpi

.control
set wr_singlescale
set wr_vecnames
alter vup dc = $vdd
alter vupb dc = 0
dc vholdp 0.1 $top 0.1 vcode 0 31 1
let p = i(vholdp)
let q = i(vholdi)
wrdata model_pump_up.txt v(code) p q
alter vup dc = 0
alter vupb dc = $vdd
alter vdn dc = $vdd
alter vdnb dc = 0
dc vholdp 0.1 $top 0.1 vcode 0 31 1
let p = -i(vholdp)
let q = -i(vholdi)
wrdata model_pump_dn.txt v(code) p q
alter vdn dc = 0
alter vdnb dc = $vdd
alter vcalup dc = $vdd
dc vholdp 0.1 $top 0.1 vcode 0 31 1
let p = i(vholdp)
wrdata model_pump_calup.txt v(code) p
alter vcalup dc = 0
alter vcaldn dc = $vdd
dc vholdp 0.1 $top 0.1 vcode 0 31 1
let p = -i(vholdp)
wrdata model_pump_caldn.txt v(code) p
.endc
.end
EOF
    run_deck model_pumps

    # tables, one row a code and output voltage
    for part in up dn calup caldn; do
        [ -s "model_pump_$part.txt" ] || fail "no pump sweep $part"
    done
    awk '
        # A source pushed past its compliance can reverse by a few nA, which is written as 0.
        function magnitude(x) {
            if (x < -1e-6) { print "error: pump current " x " A in " FILENAME > "/dev/stderr"; exit 1 }
            return (x < 0) ? 0 : sprintf("%.6g", x)
        }
        FNR == 1 { next }
        {
            key = sprintf("%d %.4g", $2 + 0.5, $1)
            keys[key] = 1
        }
        FILENAME ~ /_up\./ { up[key] = magnitude($3); upi[key] = magnitude($4) }
        FILENAME ~ /_dn\./ { dn[key] = magnitude($3); dni[key] = magnitude($4) }
        FILENAME ~ /_calup\./ { cu[key] = magnitude($3) }
        FILENAME ~ /_caldn\./ { cd[key] = magnitude($3) }
        END {
            for (key in keys) {
                if (!(key in up) || !(key in dn) || !(key in cu) || !(key in cd)) exit 1
                print "cpp", key, up[key], dn[key]
                print "cpi", key, upi[key], dni[key]
                print "cal", key, cu[key], cd[key]
                n++
            }
            if (n != 32 * int(n / 32) || n < 64) exit 1
        }' model_pump_up.txt model_pump_dn.txt model_pump_calup.txt model_pump_caldn.txt |
        sort -k1,1 -k2,2n -k3,3g > model_pumps.table || fail "unreadable or incomplete pump sweeps"
    {
        echo "# pumps, magnitudes of the current sourced (up) and sunk (dn) at the held output"
        grep '^cpp ' model_pumps.table
        grep '^cal ' model_pumps.table
        grep '^cpi ' model_pumps.table
    } >> "$file"

    # currents at the preset code and mid-supply
    mid=$(calc "0.1 * int($SIGNOFF_VDD / 2 / 0.1 + 0.5)")
    model_ip=$(awk -v c="$model_ip_code" -v v="$mid" '$1 == "cpp" && $2 == c && ($3 - v < 1e-6 && v - $3 < 1e-6) {
        print ($4 + $5) / 2 }' model_pumps.table)
    model_ii=$(awk -v c="$model_ip_code" -v v="$mid" '$1 == "cpi" && $2 == c && ($3 - v < 1e-6 && v - $3 < 1e-6) {
        print ($4 + $5) / 2 }' model_pumps.table)
    model_ical=$(awk -v c="$model_ip_code" -v v="$mid" '$1 == "cal" && $2 == c && ($3 - v < 1e-6 && v - $3 < 1e-6) {
        print ($4 + $5) / 2 }' model_pumps.table)
    [ -n "$model_ip" ] && [ -n "$model_ii" ] && [ -n "$model_ical" ] || fail "no pump current at code $model_ip_code, $mid V"
}


# Detector: the reference through 50 Ohm and refbuf, the feedback through 50 Ohm and a kit inverter
# driver, with the source edges together. The pin skew is pfd_offset_s, and the shorter of the two
# pulses is the reset path's on-time.
measure_detector() {
    file=$1
    period=$(calc "1 / $SIGNOFF_FREF")
    start=1e-9
    # At ss the second UP pulse ends 1.6 ns after the second reference edge at the source.
    stop=$(calc "$start + $period + 2e-9")
    cat > model_detector.sp <<EOF
* model detector timing
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
vdd vdd 0 {vdd}
$(bias_lines)
.param code=$model_ip_code
$(code_lines)

* reference and feedback
vrefsrc refsrc 0 pulse(0 {vdd} $start 60p 60p {0.5/fref-60p} {1/fref})
rrefsrc refsrc refin 50
xrefbuf refin refo ctrl_clk vdd 0 refbuf
xctrlload ctrl_load ctrl_clk vdd 0 sg13g2_inv_1
vfbsrc fbsrc 0 pulse(0 {vdd} $start 60p 60p {0.5/fref-60p} {1/fref})
rfbsrc fbsrc fbin 50
xfbinv fbmid fbin vdd 0 sg13g2_inv_1
xfbn fb fbmid 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1
xfbp fb fbmid vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xwfb fb 0 cparasitic c=15f
xwref refo 0 cparasitic c=10f

* detector and pumps held at the rest points
vclr lockwin_clr 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
xpfd refo fb up upb dn dnb lockwin lockwin_clr cp_en vdd 0 pfd
xflagload flag_load lockwin vdd 0 sg13g2_inv_1
ven cp_en 0 {vdd}
vcalup cal_up 0 0
vcaldn cal_dn 0 0
vholdp vtune_p 0 {vdd/2}
vholdi vtune_i 0 {vdd/2}
xcpp up upb dn dnb ip0 ip1 ip2 ip3 ip4 cal_up cal_dn vtune_p itrim ib_cp vdd 0 cpp
xcpi up upb dn dnb itrim vtune_i vdd 0 cpi

.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran 2p $stop 0 10p
wrdata model_detector.txt v(refsrc) v(refo) v(fbsrc) v(fb) v(up) v(dn)
.endc
.end
EOF
    run_deck model_detector

    # second cycle, after the first reset, which holds a single edge of each clock
    level=$(calc "$SIGNOFF_VDD / 2")
    from=$(calc "$start + $period - 0.3e-9")
    to=$stop
    first_edge() {
        "$meas" events model_detector.txt "$1" --from "$from" --to "$to" --level "$level" |
            awk '$1 == "edge" { print $3; exit }'
    }
    ref_src=$(first_edge 'v(refsrc)')
    ref_pin=$(first_edge 'v(refo)')
    fb_src=$(first_edge 'v(fbsrc)')
    fb_pin=$(first_edge 'v(fb)')
    [ -n "$ref_src" ] && [ -n "$ref_pin" ] && [ -n "$fb_src" ] && [ -n "$fb_pin" ] ||
        fail "missing clock edges in model_detector.txt"
    # one pulse of each, from its rising edge to the next falling one
    single_pulse() {
        "$meas" events model_detector.txt "$1" --from "$from" --to "$to" --level "$level" > model_pulse.rise &&
            "$meas" events model_detector.txt "$1" --from "$from" --to "$to" --level "$level" --falling \
                > model_pulse.fall || return 1
        awk 'FNR == NR { if ($1 == "edge" && rise == "") rise = $3; next }
            $1 == "edge" && rise != "" && $3 > rise && !found { printf "width_ps = %.9g\n", ($3 - rise) * 1e12; found = 1 }
            END { exit !found }' model_pulse.rise model_pulse.fall
    }
    single_pulse 'v(up)' > model_up.pulse || fail "no UP pulse in model_detector.txt"
    single_pulse 'v(dn)' > model_dn.pulse || fail "no DN pulse in model_detector.txt"
    up_width=$(figure width_ps model_up.pulse)
    dn_width=$(figure width_ps model_dn.pulse)
    pfd_ref_path=$(calc "$ref_pin - $ref_src")
    pfd_fb_path=$(calc "$fb_pin - $fb_src")
    pfd_offset=$(calc "$pfd_ref_path - $pfd_fb_path")
    pfd_reset=$(calc "(($up_width < $dn_width) ? $up_width : $dn_width) * 1e-12")
    {
        echo "# detector: reference path $pfd_ref_path s, feedback driver $pfd_fb_path s"
        echo "pfd_reset_s $pfd_reset"
        echo "pfd_offset_s $pfd_offset"
    } >> "$file"
}


# Oscillator staircase: writes deck $1 at temperature $2 (empty for the corner's) that runs the
# flats listed in model_schedule, one "band vtune_i vtune_p" a line.
write_vco_staircase() {
    name=$1
    temperature=$2
    vdd=$SIGNOFF_VDD
    echo "$model_schedule" | awk -v first="$model_first_flat" -v band_flat="$model_band_flat" \
        -v flat="$model_flat" -v skip="$model_skip" -v vdd="$vdd" '
        BEGIN { n = 0 }
        NF == 3 {
            duration = (n == 0) ? first : (($1 != band[n - 1]) ? band_flat : flat)
            band[n] = $1; vi[n] = $2; vp[n] = $3
            begin[n] = (n == 0) ? 0 : end[n - 1]
            end[n] = begin[n] + duration
            n++
        }
        END {
            ramp = 20e-12
            for (s = 0; s < 5; s++) {
                line = ""
                for (k = 0; k < n; k++) {
                    if (s < 3) value = (int(band[k] / 2 ^ s) % 2) * vdd
                    if (s == 3) value = vi[k]
                    if (s == 4) value = vp[k]
                    if (k == 0) line = sprintf("0 %.6g", value)
                    else line = line sprintf(" %.6g %.6g", begin[k] + ramp, value)
                    line = line sprintf(" %.6g %.6g", end[k], value)
                }
                print "pwl" s, line
            }
            for (k = 0; k < n; k++) {
                kind = (k == 0) ? "first" : ((band[k] != band[k - 1]) ? "band" : "step")
                from = (kind == "first") ? first - 3.5e-9 : ((kind == "band") ? end[k] - 2e-9 : begin[k] + skip)
                printf "flat %d %s %s %s %.6g %.6g %s\n", k, band[k], vi[k], vp[k], from, end[k], kind
            }
            printf "stop %.6g\n", end[n - 1]
        }' > "$name.schedule"
    stop=$(awk '$1 == "stop" { print $2 }' "$name.schedule")
    pwl() {
        awk -v s="pwl$1" '$1 == s { $1 = ""; print }' "$name.schedule"
    }
    {
        echo "* model oscillator staircase"
        loaded_oscillator
        [ -z "$temperature" ] || echo ".temp $temperature"
        cat <<EOF
vband0 band0 0 pwl($(pwl 0))
vband1 band1 0 pwl($(pwl 1))
vband2 band2 0 pwl($(pwl 2))
vvi vi 0 pwl($(pwl 3))
vvp vp 0 pwl($(pwl 4))
.ic v(tankp)={vdd/2+0.01} v(tankn)={vdd/2-0.01} v(xqdiv.mp)={vdd} v(xqdiv.mn)={vdd-0.4}
+ v(xqdiv.sp)={vdd} v(xqdiv.sn)={vdd-0.4}
.options method=trap rshunt=1e10
.save v(tankp) v(tankn)
.tran 2.5p $stop 0 2.75p
.control
set wr_singlescale
set wr_vecnames
run
wrdata $name.txt v(tankp) v(tankn)
.endc
.end
EOF
    } > "$name.sp"
}

# Feedback path at band $1, vtune_i $2, vtune_p $3: the buffer pair of phases 0 and 180 into its
# sampler loads and tspc16 into the input flip-flops of the detector and the prescaler. The Q pair
# and the dummy taps are left out, because they cost three times the oscillator's CPU time and
# do not load the phase-0 path.
write_divider_chain() {
    set -- "$1" "$2" "$3" $(bits "$1" 3)
    cat > model_divider.sp <<EOF
* model divider delay
$(loaded_oscillator)
vband0 band0 0 {$4*vdd}
vband1 band1 0 {$5*vdd}
vband2 band2 0 {$6*vdd}
vvi vi 0 $2
vvp vp 0 $3

* phase-0 path to the detector
xbufi ci0 ci180 ck0 ck180 tap0 tap180 vdd 0 phasepair
xload0 ck0 0 cap_cmim w=8.16u l=8.16u
xload180 ck180 0 cap_cmim w=8.16u l=8.16u
vdummy dummy 0 0
xdiv16 tap0 dummy dummy dummy fb vdd 0 tspc16
xwfb fb 0 cparasitic c=15f
xpfdin pfd_q pfd_qn fb vdd vdd vdd 0 sg13g2_dfrbp_1
xprescin presc_q presc_qn fb presc_qn vdd vdd 0 sg13g2_dfrbp_1

.ic v(tankp)={vdd/2+0.01} v(tankn)={vdd/2-0.01} v(xqdiv.mp)={vdd} v(xqdiv.mn)={vdd-0.4}
+ v(xqdiv.sp)={vdd} v(xqdiv.sn)={vdd-0.4}
.options method=trap rshunt=1e10
.tran 2.5p $model_divider_stop 0 2.75p
.control
set wr_singlescale
set wr_vecnames
run
wrdata model_divider.txt v(tankp) v(tankn) v(ip) v(in) v(ci0) v(tap0) v(fb)
.endc
.end
EOF
}

# Reads every flat of the staircases $2... with tail time constant $1: prints "band vtune_i
# vtune_p freq" a line.
read_vco_staircases() {
    tau=$1
    shift
    for name in "$@"; do
        awk '$1 == "flat" { print $6, $7 }' "$name.schedule" > "$name.windows"
        "$meas" settle "$name.txt" "v(tankp):v(tankn)" --tau "$tau" --windows "$name.windows" > "$name.settled" ||
            fail "no settled frequency in a flat of $name.txt"
        awk 'FNR == NR { if ($1 == "flat") point[++n] = $3 " " $4 " " $5; next }
            $1 == "freq_hz" { print point[++m], $3 }
            END { if (m != n) exit 1 }' "$name.schedule" "$name.settled" || fail "flats and windows disagree in $name"
    done
}

# The tail's time constant moves with the corner, and a wrong one biases the upward and the downward
# walks of a staircase in opposite directions. Each band walks one vtune_p point up and the other
# down, and neighbouring bands in opposite order, so a wrong tau shows as a Kvp that zigzags from
# band to band. We take the tau that makes Kvp smoothest over the bands.
choose_vco_tau() {
    best=""
    for tau in 4.5e-9 5e-9 5.5e-9 6e-9 6.5e-9 7e-9 7.5e-9 8e-9 8.5e-9; do
        read_vco_staircases "$tau" "$@" > model_vco_tau.table
        roughness=$(awk '{ f[$1, $2, $3] = $4; vi[$2] = 1; if ($3 > high) high = $3; if (low == "" || $3 < low) low = $3 }
            END {
                for (b = 1; b < 7; b++)
                    for (v in vi) {
                        k = (f[b, v, high] - f[b, v, low]) - ((f[b - 1, v, high] - f[b - 1, v, low]) + (f[b + 1, v, high] - f[b + 1, v, low])) / 2
                        sum += k * k
                    }
                printf "%.6g\n", sum
            }' model_vco_tau.table)
        if [ -z "$best" ] || [ "$(calc "$roughness < $best_roughness")" = 1 ]; then
            best=$tau
            best_roughness=$roughness
        fi
    done
    model_tau=$best
}

reverse_words() {
    echo "$@" | awk '{ for (k = NF; k >= 1; k--) printf "%s%s", $k, (k > 1) ? " " : "" }'
}

# serpentine over the vtune_i grid at the listed vtune_p points, one band after the other
grid_schedule() {
    points=$1
    shift
    up=$model_vtune_i_grid
    down=$(reverse_words $up)
    order=$up
    for band in "$@"; do
        for vp in $points; do
            for vi in $order; do echo "$band $vi $vp"; done
            if [ "$order" = "$up" ]; then order=$down; else order=$up; fi
        done
        points=$(reverse_words $points)
    done
}

# Divider delay of run $1: from the falling tank crossing that clocks the I latch to each feedback
# edge. Each stage is walked back to the latest edge of its input that can have caused it. The
# inputs are listed from the start of the run, before the divider has settled, so they are read
# as single events at fixed levels rather than as clocks.
measure_divider_delay() {
    from=$model_divider_settle
    "$meas" events "$1.txt" "v(fb)" --from "$from" --level "$(calc "$SIGNOFF_VDD / 2")" > model_fb.edges ||
        fail "no feedback edges in $1.txt"
    "$meas" events "$1.txt" "v(tap0)" --level "$(calc "$SIGNOFF_VDD / 2")" > model_tap.edges || fail "no tap0 edges in $1.txt"
    "$meas" events "$1.txt" "v(ci0)" --level "$(calc "$SIGNOFF_VDD / 2")" > model_ci.edges || fail "no ci0 edges in $1.txt"
    "$meas" events "$1.txt" "v(ip):v(in)" > model_ip.edges || fail "no ip edges in $1.txt"
    "$meas" events "$1.txt" "v(tankp):v(tankn)" --falling > model_tank.edges || fail "no tank edges in $1.txt"
    div_delay=$(awk '
        function latest(list, count, time,    k) {
            for (k = count; k >= 1; k--) if (list[k] < time) return list[k]
            return -1
        }
        $1 != "edge" { next }
        FILENAME ~ /_fb/ { fb[++nfb] = $3 }
        FILENAME ~ /_tap/ { tap[++ntap] = $3 }
        FILENAME ~ /_ci/ { ci[++nci] = $3 }
        FILENAME ~ /_ip/ { ip[++nip] = $3 }
        FILENAME ~ /_tank/ { tank[++ntank] = $3 }
        END {
            for (k = 1; k <= nfb; k++) {
                t = latest(tap, ntap, fb[k]); if (t < 0) continue
                t = latest(ci, nci, t); if (t < 0) continue
                t = latest(ip, nip, t); if (t < 0) continue
                t = latest(tank, ntank, t); if (t < 0) continue
                sum += fb[k] - t; n++
            }
            if (n < 2) exit 1
            printf "%.6g\n", sum / n
        }' model_fb.edges model_tap.edges model_ci.edges model_ip.edges model_tank.edges) ||
        fail "too few feedback edges to walk back in $1.txt"
    echo "div_delay_s $div_delay" >> "$2"
}

# Oscillator table: the grid of every band in two staircases side by side, bands 0 to 3 and 4 to 7.
# These two runs are the largest part of the bench's CPU time, about 180 of its 320 CPU seconds
# at tt with the stock ngspice 45.
measure_vco_grid() {
    file=$1
    write_vco_grid "$file"

    # Bands that can hold 32 fref inside the integral pump's usable range at vtune_p = vdd/2
    target=$(calc "$model_ndiv * $SIGNOFF_FREF")
    held_bands=$(awk -v target="$target" '
        { f[$1, $2] += $4 / 2; if (!($1 in low) || $2 < low[$1]) low[$1] = $2; if (!($1 in high) || $2 > high[$1]) high[$1] = $2 }
        END { for (b = 0; b < 8; b++) if ((b in low) && f[b, low[b]] <= target && target <= f[b, high[b]]) printf "%d ", b }' \
        model_vco_grid.table)
    [ -n "$held_bands" ] || fail "no band holds $target Hz between vtune_i = 0.3 and 0.9 V"
}

# staircases over model_vtune_i_grid, their tail and the vco records
write_vco_grid() {
    file=$1
    vp0=$(calc "$SIGNOFF_VDD / 2 - $model_vtune_p_step")
    vp1=$(calc "$SIGNOFF_VDD / 2 + $model_vtune_p_step")
    model_schedule=$(grid_schedule "$vp0 $vp1" 0 1 2 3)
    write_vco_staircase model_vco_a ""
    model_schedule=$(grid_schedule "$vp0 $vp1" 4 5 6 7)
    write_vco_staircase model_vco_b ""
    model_spawn model_vco_a
    model_spawn model_vco_b
    model_wait
    choose_vco_tau model_vco_a model_vco_b
    read_vco_staircases "$model_tau" model_vco_a model_vco_b > model_vco_grid.table
    {
        echo "# oscillator loaded by its divider, frequency that each staircase flat settles to (tail $model_tau s)"
        sort -n -k1,1 -k2,2 -k3,3 model_vco_grid.table | awk '{ print "vco", $1, $2, $3, $4 }'
    } >> "$file"
}

# The same bands at the other temperature, and the divider delay, side by side. They are started
# here and collected by finish_vco_temp_and_divider, so that other work can go between.
# Only the logic bench's hold case reads vco_temp, from the files that make model-params writes,
# so the run at the other temperature is made only when MODEL_OTHER_TEMP=1. It saves about 100 CPU
# seconds a run in CI, where the model bench runs nine times.
start_vco_temp_and_divider() {
    file=$1
    vp0=$(calc "$SIGNOFF_VDD / 2")
    model_preset "$file"
    write_divider_chain "$model_preset_band" "$model_preset_vi" "$vp0"
    model_spawn model_divider
    if [ "${MODEL_OTHER_TEMP:-0}" = 1 ]; then
        model_other=$(model_other_temp)
        model_schedule=$(grid_schedule "$vp0" $held_bands)
        write_vco_staircase model_vco_temp "$model_other"
        model_spawn model_vco_temp
    fi
}

finish_vco_temp_and_divider() {
    file=$1
    model_wait
    if [ "${MODEL_OTHER_TEMP:-0}" != 1 ]; then
        measure_divider_delay model_divider "$file"
        return
    fi
    grep -q "TEMP = $model_other\.0" model_vco_temp.log ||
        fail "model_vco_temp.sp did not run at $model_other C (see model_vco_temp.log)"
    read_vco_staircases "$model_tau" model_vco_temp > model_vco_temp.table
    {
        echo "# the bands that hold 32 fref at $model_other C, vtune_p = vdd/2"
        sort -n -k1,1 -k2,2 model_vco_temp.table | awk -v t="$model_other" '{ print "vco_temp", t, $1, $2, $4 }'
    } >> "$file"
    measure_divider_delay model_divider "$file"
}

# Preset for the transistor runs: the band whose vmid frequency is nearest 32 fref, and the
# vtune_i of 32 fref in it, interpolated in the table at vtune_p = vdd/2.
model_preset() {
    file=$1
    target=$(calc "$model_ndiv * $SIGNOFF_FREF")
    vp0=$(calc "$SIGNOFF_VDD / 2")
    awk '$1 == "vco" { f[$2 " " $3] += $5 / 2 } END { for (key in f) print key, f[key] }' "$file" |
        sort -n -k1,1 -k2,2 > model_vp0.table
    model_preset_band=$(awk -v vmid="$(printf '%.4f' "$filter_vmid")" -v target="$target" '
        function abs(x) { return x < 0 ? -x : x }
        { f[$1, $2] = $3; seen[$1] = 1 }
        END {
            best = -1
            for (b = 0; b < 8; b++) {
                if (!(b in seen)) exit 1
                if ((b, vmid) in f) value = f[b, vmid]
                else {
                    # vmid lies between two grid points of a held band
                    lo = ""; hi = ""
                    for (key in f) {
                        split(key, part, SUBSEP)
                        if (part[1] != b) continue
                        if (part[2] <= vmid && (lo == "" || part[2] > lo)) lo = part[2]
                        if (part[2] >= vmid && (hi == "" || part[2] < hi)) hi = part[2]
                    }
                    if (lo == "" || hi == "") exit 1
                    value = (hi == lo) ? f[b, lo] : f[b, lo] + (vmid - lo) / (hi - lo) * (f[b, hi] - f[b, lo])
                }
                if (best < 0 || abs(value - target) < abs(bestvalue - target)) { best = b; bestvalue = value }
            }
            print best
        }' model_vp0.table) || fail "no preset band from the oscillator table"
    model_preset_vi=$("$meas" interp model_vp0.table --band "$model_preset_band" --target "$target" |
        sed -n 's/^vtune = //p')
    [ -n "$model_preset_vi" ] || fail "32 fref is outside band $model_preset_band at vtune_p = $vp0 V"

    # gains at the preset, from the two grid points around it
    model_kvi=$(awk -v b="$model_preset_band" '$1 == b { print $2, $3 }' model_vp0.table | sort -n |
        awk -v v="$model_preset_vi" 'NR > 1 && last_v <= v && v <= $1 { printf "%.6g\n", ($2 - last_f) / ($1 - last_v); exit }
            { last_v = $1; last_f = $2 }')
    model_kvp=$(awk -v b="$model_preset_band" -v v="$model_preset_vi" -v step="$model_vtune_p_step" -v mid="$vp0" '
        $1 == "vco" && $2 == b {
            if ($4 < mid) low[$3] = $5
            else high[$3] = $5
        }
        END {
            best = ""
            for (x in low) if ((x in high) && (best == "" || (x - v) ^ 2 < (best - v) ^ 2)) best = x
            if (best == "") exit 1
            printf "%.6g\n", (high[best] - low[best]) / (2 * step)
        }' "$file")
    [ -n "$model_kvi" ] && [ -n "$model_kvp" ] || fail "no gains at the preset"
}

# Starts parameter file $1 under title $2 with the corner, and the filter, pump and detector records.
measure_loop_blocks() {
    {
        echo "# $2"
        echo "corner $SIGNOFF_CORNER"
        echo "vdd $SIGNOFF_VDD"
        echo "temp $SIGNOFF_TEMP"
        echo "fref $SIGNOFF_FREF"
        echo "ndiv $model_ndiv"
    } > "$1"

    model_stage_start
    measure_filter "$1"
    model_stage filter
    measure_pumps "$1"
    model_stage pumps
    measure_detector "$1"
    model_stage detector
}

# Fitted gains and delays that both parameter files hold
print_loop_fits() {
    echo "fit_kvi_mhz_per_v = $(calc "$model_kvi / 1e6")"
    echo "fit_kvp_mhz_per_v = $(calc "$model_kvp / 1e6")"
    echo "fit_ip_ma = $(calc "$model_ip * 1e3")"
    echo "fit_ii_ua = $(calc "$model_ii * 1e6")"
    echo "fit_ical_ua = $(calc "$model_ical * 1e6")"
}

# Writes the model parameter file $1 for this corner.
measure_model_params() {
    file=$1.partial
    measure_loop_blocks "$file" "model parameters of corner $SIGNOFF_CORNER, measured by the model bench"
    measure_vco_grid "$file"
    model_stage vco_grid
    start_vco_temp_and_divider "$file"
    finish_vco_temp_and_divider "$file"
    model_stage vco_temp_divider

    # Only the jitter rows read the noise records, and they hold at ss. make model-params sets
    # MODEL_NOISE=1, so that the parameter file of every corner has them.
    if [ "$SIGNOFF_CORNER" = ss ] || [ "${MODEL_NOISE:-0}" = 1 ]; then
        . "$root/benches/noise.sh"
        measure_noise "$file" "$model_preset_band" "$model_preset_vi" "$model_ip_code"
        model_stage noise
    fi
    mv -f "$file" "$1"

    print_loop_fits
    echo "fit_ip_code = $model_ip_code"
    echo "pfd_reset_ps = $(calc "$pfd_reset * 1e12")"
    echo "pfd_offset_ps = $(calc "$pfd_offset * 1e12")"
    echo "div_delay_ps = $(calc "$div_delay * 1e12")"
    echo "filter_rp_ohm = $filter_rp"
    echo "filter_vrest_v = $filter_vrest"
    echo "filter_cp_pf = $(calc "$filter_cp * 1e12")"
    echo "filter_ci_pf = $(calc "$filter_ci * 1e12")"
    echo "filter_vmid_v = $filter_vmid"
    echo "filter_rhold_ohm = $filter_rhold"
    echo "held_bands = $(echo $held_bands | wc -w)"
    echo "vco_tail_ns = $(calc "$model_tau * 1e9")"
    cat model_stages.txt
    echo "preset_band = $model_preset_band"
    echo "preset_vtune_i = $model_preset_vi"
}

# Writes parameter file $1 for the loop bench, which reads the preset band's oscillator table, the
# pump, filter, detector and divider records, and the code that the model's trim gives. The band
# search and the trim hold vtune_i at vmid, and the preset band's lock point lies within half a
# band step of vmid, so the oscillator grid has only the two vtune_i points around vmid.
# The noise records and the table at the other temperature are left out.
measure_loop_params() {
    file=$1.partial
    measure_loop_blocks "$file" "model parameters of corner $SIGNOFF_CORNER for the loop bench, oscillator near vmid only"
    model_vtune_i_grid=$(echo $model_vtune_i_grid | awk -v vmid="$filter_vmid" '{
        for (k = 1; k < NF; k++) if ($k <= vmid && vmid < $(k + 1)) { print $k, $(k + 1); exit }
        exit 1 }') || fail "vmid $filter_vmid V is outside the vtune_i grid"
    write_vco_grid "$file"
    model_stage vco_grid
    model_preset "$file"
    write_divider_chain "$model_preset_band" "$model_preset_vi" "$(calc "$SIGNOFF_VDD / 2")"
    run_deck model_divider
    measure_divider_delay model_divider "$file"
    model_stage divider
    mv -f "$file" "$1"

    print_loop_fits
    echo "pfd_reset_ps = $(calc "$pfd_reset * 1e12")"
    echo "pfd_offset_ps = $(calc "$pfd_offset * 1e12")"
    echo "div_delay_ps = $(calc "$div_delay * 1e12")"
    echo "vco_tail_ns = $(calc "$model_tau * 1e9")"
    cat model_stages.txt
    echo "preset_band = $model_preset_band"
    echo "preset_vtune_i = $model_preset_vi"
}

# Runs the loop model on parameter file $1 with options $2... and prints its figures.
run_model() {
    model="$root/build/bin/pllmodel"
    [ -x "$model" ] || fail "$model is not built (make tools)"
    "$model" run "$@" > model_run.txt || fail "pllmodel run $1 failed (see $SIGNOFF_DIR/model_run.txt)"
    cat model_run.txt
}

# CPU seconds of each step, kept in model_stages.txt and printed at the end
model_stage_start() {
    model_cpu_seconds > model_cpu.txt
    model_stage_last=$(cat model_cpu.txt)
    : > model_stages.txt
}
model_stage() {
    model_cpu_seconds > model_cpu.txt
    now=$(cat model_cpu.txt)
    echo "cpu_$1_s = $(calc "$now - $model_stage_last")" >> model_stages.txt
    model_stage_last=$now
}

# CPU seconds of every child process so far. times must run in the bench's own shell, because a
# command substitution would report only its own children.
model_cpu_seconds() {
    times > model_times.txt
    awk 'NR == 2 {
        total = 0
        for (k = 1; k <= 2; k++) { split($k, part, "m"); total += part[1] * 60 + part[2] }
        printf "%.1f\n", total }' model_times.txt
}
