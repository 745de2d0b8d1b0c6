# Band and vtune_i preset at the corner, from short runs of the oscillator loaded by its divider
# (sourced after lib.sh; sets preset_band and preset_vi)

. benches/band_search.sh

# Prints the tank frequency at band $1, vtune_i $2, vtune_p $3.
vco_point() {
    name=vco_b$1_$(echo "$2_$3" | tr '.' 'p')
    set -- $(bits "$1" 3) "$2" "$3"
    cat > "$name.sp" <<EOF
* oscillator preset point
$(loaded_oscillator)
vband0 band0 0 {$1*vdd}
vband1 band1 0 {$2*vdd}
vband2 band2 0 {$3*vdd}
vvi vi 0 $4
vvp vp 0 $5
.ic v(tankp)={vdd/2+0.01} v(tankn)={vdd/2-0.01} v(xqdiv.mp)={vdd} v(xqdiv.mn)={vdd-0.4}
+ v(xqdiv.sp)={vdd} v(xqdiv.sn)={vdd-0.4}
.options method=trap rshunt=1e10
.tran 2.5p 40n 0 2.75p
.control
set wr_singlescale
set wr_vecnames
run
wrdata $name.txt v(tankp) v(tankn)
.endc
.end
EOF
    run_deck "$name"
    "$meas" freq "$name.txt" "v(tankp):v(tankn)" --from 30e-9 > "$name.freq" || fail "no oscillation in $name"
    figure freq_hz "$name.freq"
}

# vtune_p rests at vcm, half the supply, in the loop, so the preset is found there. The band comes
# from a binary search at vtune_i = 0.6 V in one run, as the logic's band search does, and ends on
# the nearer of the two bands around the target. Its short levels only pick the band, so the
# search below starts from a run of its own at 0.6 V in that band.
choose_preset() {
    target=$(calc "32 * $SIGNOFF_FREF")
    vcm=$(calc "$SIGNOFF_VDD / 2")

    band_search vco_bands 0.6 "$vcm" "$target"
    preset_band=$search_band
    f1=$(vco_point "$preset_band" 0.6 "$vcm")

    # secant search on vtune_i inside that band, from the point at 0.6 V
    v1=0.6
    v0=$(calc "($f1 > $target) ? 0.5 : 0.7")
    f0=$(vco_point "$preset_band" "$v0" "$vcm")
    step=0
    while [ $step -lt 6 ]; do
        error=$(calc "($f1 - $target) / $target")
        if [ "$(calc "$error < 1e-4 && $error > -1e-4")" = 1 ] || [ "$(calc "$f1 == $f0")" = 1 ]; then
            break
        fi
        v2=$(calc "$v1 + ($target - $f1) * ($v1 - $v0) / ($f1 - $f0)")
        v2=$(calc "($v2 < 0.1) ? 0.1 : (($v2 > 1.1) ? 1.1 : $v2)")
        v0=$v1
        f0=$f1
        v1=$(printf '%.5f' "$v2")
        f1=$(vco_point "$preset_band" "$v1" "$vcm")
        step=$((step + 1))
    done
    preset_vi=$v1
    preset_f=$f1
    preset_error_pct=$(calc "100 * ($f1 - $target) / $target")

    # integral gain at the lock point, from the last two points of the search
    preset_kvi=$(calc "($f1 - $f0) / ($v1 - $v0)")
}
