#!/bin/sh
# One block's shortest bench at one crossing: sh crossings/case.sh BLOCK CORNER [--judge]
# sh crossings/case.sh --list prints the blocks in the table's order.
set -u
blocks="bias refbuf presc4 phasebuf tspc16 qdiv cml2cmos quadrature lanes pfdcp vco top"
if [ "${1:-}" = --list ]; then
    echo "$blocks"
    exit 0
fi
samples=""
extra=""
block=$1
corner=$2
config=crossings/akaquadclock.toml
meas=build/bin/pllmeas
out=build/crossings/$block/$corner
result=$out.result

fail() {
    echo "error: $block at $corner: $*" >&2
    printf '%s\t%s\t%s\t%s\t%s\t%s\t%s\n' "$block" "$label" "$corner" "$*" "error" "${cpu:-0}" "${commit:-unknown}" > "$result"
    exit 1
}

case $block in
    bias) bench=blocks_bias ;;
    refbuf) bench=blocks_refbuf ;;
    tspc16) bench=tspc16_points ;;
    presc4) bench=blocks_presc4 ;;
    phasebuf) bench=blocks_phasebuf ;;
    qdiv) bench=divider ;;
    cml2cmos) bench=quadrature samples="--samples 0" ;;
    pfdcp) bench=pfdcp samples="--samples 0" ;;
    vco) bench=vco extra=vco_hold ;;
    quadrature) bench=quadrature samples="--samples 0" ;;
    lanes) bench=lanes samples="--samples 0" ;;
    top) bench=top samples="--samples 0" ;;
    *) echo "error: unknown block $block" >&2; exit 2 ;;
esac
label=$bench${extra:+, $extra}

# run, timed; with --judge, only the figures of the last run are read again
# One core keeps the benches of a block one after the other, so that a crossing job is one
# simulation at a time.
mkdir -p "build/crossings/$block"
rm -f "$result"
# The commit is taken when the run starts and kept beside its figures, with "-dirty" when
# tracked files differ from it, so that the table can name the one commit behind every case.
if [ "${3:-}" != "--judge" ]; then
    commit=$(git rev-parse --short=12 HEAD) || fail "no git commit"
    [ -z "$(git status --porcelain --untracked-files=no)" ] || commit=$commit-dirty
    echo "$commit" > "$out.commit"
    /usr/bin/time -f '%U %S' -o "$out.time" \
        signoff sim "$config" "$bench" $extra --corner "$corner" $samples -j 1 --out "$out" > "$out.sim" 2>&1
    status=$?
else
    status=0
fi
commit=$(cat "$out.commit" 2>/dev/null) || commit=unknown
cpu=$(awk 'END { printf "%.0f", $1 + $2 }' "$out.time")
# A missed or unmeasured row ends signoff sim with 1 after it printed its figures, which are
# still judged here.
missed=$(sed -n -E 's/^row ([a-z_0-9]+), (missed|not measured).*/\1/p' "$out.sim" | tr '\n' ' ' | sed 's/ $//')
# A bench with rows at both ends of the temperature range runs there in place of the crossing's
# own temperature, which is one of the two, in folders named CORNER_temp_T. Every run is judged.
for name in $bench $extra; do
    grep -qE "^$name $corner( temp=[-0-9.]+)?:" "$out.sim" || fail "signoff sim exited with $status and no figures of $name (see $out.sim)"
done
[ $status -eq 0 ] || [ -n "$missed" ] || fail "signoff sim exited with $status (see $out.sim)"
folders=$(for folder in "$out/spec/$bench/$corner" "$out/spec/$bench/${corner}_temp_"*; do
    [ -d "$folder" ] && echo "$folder"; done)
[ -n "$folders" ] || fail "no run folder of $bench in $out/spec"
dir=$(echo "$folders" | head -n 1)
log=$dir/run.log

# every "name = value" line that the decks, their post scripts or the command printed
for name in $bench $extra; do
    for folder in "$out/spec/$name/$corner" "$out/spec/$name/${corner}_temp_"*; do
        [ -d "$folder" ] && cat "$folder/run.log" "$folder/post.log" "$folder/command.log" 2>/dev/null
    done
done | awk '$2 == "=" && NF >= 3 { print $1, $3 }' > "$out.figures"
[ -s "$out.figures" ] || fail "no figures in $out/spec"

# Last value of figure $1; the caller fails when it is missing.
summary() {
    awk -v n="$1" '$1 == n { v = $2 } END { if (v == "") exit 1; print v }' "$out.figures"
}

# Every value printed as "$1 = value" in the deck's log, one a line, in order.
printed() {
    awk -v n="$1" '$1 == n && $2 == "=" { print $3 }' "$log"
}

# greatest and least value of figure $1 over every run; the caller fails when it is missing
highest() {
    awk -v n="$1" '$1 == n { if (v == "" || $2 + 0 > v + 0) v = $2 } END { if (v == "") exit 1; print v }' "$out.figures"
}
lowest() {
    awk -v n="$1" '$1 == n { if (v == "" || $2 + 0 < v + 0) v = $2 } END { if (v == "") exit 1; print v }' "$out.figures"
}

# least and greatest of a list on stdin
least() { sort -g | head -n 1; }
greatest() { sort -g | tail -n 1; }

vdd=$(sed -n 's/^\.param vdd=//p' "$dir/run.sp" 2>/dev/null | head -n 1)

case $block in
bias)
    # The same current after every supply ramp, start-up branch off, flat over the compliance sweep.
    [ "$(printed ib_vco | wc -l)" -eq 3 ] || fail "expected three ramps in $log"
    low=$(printed ib_vco | least)
    high=$(printed ib_vco | greatest)
    su=$(printed su_final | greatest)
    compliance=$(awk '$1 ~ /^[0-5]$/ && NF == 3 { i[$1] = $3 } END { if (length(i) != 6) exit 1
        printf "%.3g", 100 * (i[0] - i[5]) / i[2] }' "$log") || fail "no compliance sweep in $log"
    figures=$(awk -v a="$low" -v s="$su" -v c="$compliance" 'BEGIN {
        printf "ib_vco %.1f uA, start-up node %.3f V, 0.3 to 0.8 V compliance %s%%", a * 1e6, s, c }')
    works=$(awk -v l="$low" -v h="$high" -v s="$su" -v c="$compliance" -v v="$vdd" 'BEGIN {
        print ((l > 10e-6 && (h - l) / h < 0.01 && s < 0.1 * v && c < 5 && c > -5) ? "yes" : "no") }')
    ;;
refbuf)
    [ "$(printed ctrl_ratio | wc -l)" -eq 2 ] || fail "expected two reference frequencies in $log"
    ratios=$(printed ctrl_ratio | tr '\n' ' ')
    delays=$(printed delay_refo_ps | awk '{ printf "%s%.0f", (NR > 1 ? ", " : ""), $1 }')
    power=$(printed power_mw | greatest)
    figures="ctrl_clk ratio $(echo $ratios | awk '{ printf "%.3f, %.3f", $1, $2 }') at 220, 230 MHz, ref to refo $delays ps, $(awk -v a="$power" 'BEGIN { printf "%.3f", a }') mW"
    works=$(printed ctrl_ratio | awk '{ if ($1 < 1.99 || $1 > 2.01) bad = 1 } END { print (bad ? "no" : "yes") }')
    ;;
presc4)
    [ "$(printed ratio | wc -l)" -eq 4 ] || fail "expected four feedback frequencies in $log"
    # highest swept frequency up to which fb4 has four fb periods
    fmax=$(printed ratio | awk 'BEGIN { split("225 500 1000 1500", f) }
        { if (!bad && $1 > 3.99 && $1 < 4.01) top = f[NR]; else bad = 1 } END { print top + 0 }')
    delay=$(printed delay_fb4_ps | head -n 1)
    figures="divides by 4 up to $fmax MHz of the swept 225 to 1500 MHz, fb to fb4 $(awk -v a="$delay" 'BEGIN { printf "%.0f", a }') ps at 225 MHz"
    works=$(awk -v f="$fmax" 'BEGIN { print ((f >= 500) ? "yes" : "no") }')
    ;;
tspc16)
    # fb is the phase-0 tap over 16 at every swept clock up to 3.9 GHz, half the top of the
    # oscillator's designed span
    : > "$out.table"
    for file in "$dir"/tspc_*; do
        f=${file##*/tspc_}
        from=$(awk -v f="$f" 'BEGIN { printf "%.4e", 100 / f }')
        ratio=$("$meas" ratio "$file" "v(tap0)" "v(fb)" --from "$from" --level "$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" 2>/dev/null |
            awk '$1 == "ratio" { print $3 }')
        echo "$f ${ratio:-0}" >> "$out.table"
    done
    [ -s "$out.table" ] || fail "no tspc_* waveforms in $dir"
    sort -g "$out.table" -o "$out.table"
    fmax=$(awk '{ if (!bad && $2 > 15.9 && $2 < 16.1) f = $1; else bad = 1 } END { printf "%.2f", f / 1e9 }' "$out.table")
    swept=$(awk '{ printf "%s%.1f", (NR > 1 ? ", " : ""), $1 / 1e9 }' "$out.table")
    power=$(printed div_power_mw | head -n 1)
    figures="divides by 16 up to $fmax GHz of $swept GHz, $(awk -v a="$power" 'BEGIN { printf "%.3f", a }') mW at the first"
    works=$(awk -v f="$fmax" 'BEGIN { print ((f >= 3.9) ? "yes" : "no") }')
    ;;
phasebuf)
    duty=$(summary duty_pct) || fail "no duty_pct in $out.sim"
    low=$(summary out_min) || fail "no out_min in $out.sim"
    high=$(summary out_max) || fail "no out_max in $out.sim"
    rise=$(summary out_rise_2080) || fail "no out_rise_2080 in $out.sim"
    fall=$(summary out_fall_8020) || fail "no out_fall_8020 in $out.sim"
    delay=$(summary delay_rise) || fail "no delay_rise in $out.sim"
    figures=$(awk -v d="$duty" -v l="$low" -v h="$high" -v r="$rise" -v f="$fall" -v t="$delay" 'BEGIN {
        printf "duty %.1f%%, swing %.3f to %.3f V, edges %.0f, %.0f ps, delay %.0f ps", d, l, h, r * 1e12, f * 1e12, t * 1e12 }')
    works=$(awk -v d="$duty" -v l="$low" -v h="$high" -v v="$vdd" 'BEGIN {
        print ((d >= 48 && d <= 52 && l < 0.1 * v && h > 0.9 * v) ? "yes" : "no") }')
    ;;
qdiv)
    # The bench's own verdict (ratio 2 and 0.4 V differential swing from 6 GHz up) sets fmax_ghz,
    # and the ratio and swing of every point say what failed.
    fmax=$(awk '$1 == "fmax_ghz" { printf "%.2f\n", $2 }' "$out.figures")
    low=$(awk '$1 == "span_low_ghz" { printf "%.2f\n", $2 }' "$out.figures")
    current=$(summary iqdiv_ma) || fail "no iqdiv_ma in $out.sim"
    : > "$out.table"
    for file in "$dir"/divider_*e9.txt; do
        f=${file##*/divider_}
        f=${f%.txt}
        from=$(awk -v f="$f" 'BEGIN { printf "%.6e", 24 / f }')
        for output in "v(ip):v(in)" "v(qp):v(qn)"; do
            "$meas" ratio "$file" "v(ckp):v(ckn)" "$output" --from "$from" 2>/dev/null |
                awk -v f="$f" '$1 == "ratio" { r = $3 } $1 == "swing_v" { w = $3 } END { print f, r + 0, w + 0 }'
        done >> "$out.table"
    done
    [ -s "$out.table" ] || fail "no divider_* waveforms in $dir"
    sort -g "$out.table" -o "$out.table"
    divides=$(awk '{ seen[$1] = 1; if ($2 < 1.99 || $2 > 2.01) bad[$1] = 1 }
        END { for (f in seen) if (!(f in bad)) { if (lo == "" || f + 0 < lo) lo = f + 0; if (f + 0 > hi) hi = f + 0 }
              if (lo == "") print "at no point"; else printf "from %.1f to %.1f GHz", lo / 1e9, hi / 1e9 }' "$out.table")
    swing=$(awk '$1 + 0 == 7.2e9 { if (w == "" || $3 < w) w = $3 } END { printf "%.2f", w }' "$out.table")
    figures="ratio 2 $divides, swing $swing V at 7.2 GHz, fmax_ghz ${fmax:-none}, span_low_ghz ${low:-none}, $(awk -v a="$current" 'BEGIN { printf "%.2f", a }') mA"
    works=$(awk -v h="${fmax:-0}" -v l="${low:-99}" 'BEGIN { print ((h >= 8.1 && l <= 6.4) ? "yes" : "no") }')
    ;;
cml2cmos)
    spacing=$(highest spacing_error_ps) || fail "no spacing_error_ps in $out.sim"
    cmos_spacing=$(highest cmos_spacing_error_ps) || fail "no cmos_spacing_error_ps in $out.sim"
    for phase in 0 90 180 270; do
        summary cmos_duty_ck${phase}_pct > /dev/null || fail "no CMOS duty of every phase in $out.sim"
    done
    duties=$(awk '$1 ~ /^cmos_duty_ck[0-9]+_pct$/ { print $2 }' "$out.figures")
    duty_low=$(echo "$duties" | least)
    duty_high=$(echo "$duties" | greatest)
    figures=$(awk -v lo="$duty_low" -v hi="$duty_high" -v s="$spacing" -v c="$cmos_spacing" 'BEGIN {
        printf "CMOS duty %.1f to %.1f%%, CMOS spacing error %.2f ps, divider spacing error %.2f ps", lo, hi, c, s }')
    # swing of the four converter outputs over the measured window of every run
    for folder in $folders; do
        [ -s "$folder/quadrature.txt" ] || fail "no converter outputs in $folder/quadrature.txt"
    done
    swing=$(for folder in $folders; do awk 'NR > 1' "$folder/quadrature.txt"; done | awk -v from=4.167e-9 '$1 >= from {
            for (i = 6; i <= 9; i++) { if (n++ == 0 || $i < lo) lo = $i; if ($i > hi) hi = $i } }
        END { if (n == 0) exit 1; printf "%.3f %.3f", lo, hi }') || fail "no converter outputs in $dir/quadrature.txt"
    figures="$figures, swing $(echo "$swing" | awk '{ printf "%.2f to %.2f V", $1, $2 }')"
    works=$(echo "$swing" | awk -v c="$cmos_spacing" -v v="$vdd" -v lo="$duty_low" -v hi="$duty_high" '{
        print ((c <= 3 && $1 < 0.1 * v && $2 > 0.9 * v && lo >= 48 && hi <= 52) ? "yes" : "no") }')
    ;;
pfdcp)
    spur=$(summary spur_dbc) || fail "no spur_dbc in $out.sim"
    lockwin=$(summary lockwin) || fail "no lockwin in $out.sim"
    offset=$(summary lockwin_offset) || fail "no lockwin_offset in $out.sim"
    static=$(summary static_phase_ps) || fail "no static_phase_ps in $out.sim"
    ip=$(summary ip_ma) || fail "no ip_ma in $out.sim"
    ipmin=$(summary ip_min_ma) || fail "no ip_min_ma in $out.sim"
    ipmax=$(summary ip_max_ma) || fail "no ip_max_ma in $out.sim"
    band=$(summary kv_band) || fail "no kv_band in $out.sim"
    vi=$(summary kv_vtune_i) || fail "no kv_vtune_i in $out.sim"
    figures=$(awk -v s="$spur" -v w="$lockwin" -v o="$offset" -v p="$static" -v i="$ip" -v a="$ipmin" -v b="$ipmax" -v k="$band" -v v="$vi" 'BEGIN {
        printf "spur %.1f dBc, flag %d in lock and %d at 400 ps, static phase %.1f ps, Ip %.2f mA (%.2f to %.2f), preset band %d at %.3f V", s, w, o, p, i, a, b, k, v }')
    works=$(awk -v s="$spur" -v w="$lockwin" -v o="$offset" 'BEGIN { print ((s <= -40 && w == 0 && o == 1) ? "yes" : "no") }')
    ;;
vco)
    fmin=$(summary fmin_ghz) || fail "no fmin_ghz in $out.sim"
    fmax=$(summary fmax_ghz) || fail "no fmax_ghz in $out.sim"
    overlap=$(summary overlap_pct) || fail "no overlap_pct in $out.sim"
    # Each of the two benches prints the least swing over its own stairs.
    swing=$(awk '$1 == "swing_min_vpp" { print $2 }' "$out.figures" | least)
    [ -n "$swing" ] || fail "no swing_min_vpp in $out.sim"
    # The hold margin is not measured when no band lies near the target at the other temperature
    # extreme, which counts as a miss.
    hold=$(summary hold_margin_pct) || hold=""
    held=$(awk -v m="$hold" 'BEGIN { if (m == "") print "not measured"; else printf "%.1f%%", m }')
    figures=$(awk -v l="$fmin" -v h="$fmax" -v o="$overlap" -v s="$swing" 'BEGIN {
        printf "%.3f to %.3f GHz, overlap %.1f%%, least swing %.2f Vpp", l, h, o, s }')
    figures="$figures, hold margin $held"
    works=$(awk -v l="$fmin" -v h="$fmax" -v o="$overlap" -v m="$hold" 'BEGIN {
        print ((l <= 7.04 && h >= 7.36 && o >= 30 && m != "" && m >= 0) ? "yes" : "no") }')
    ;;
quadrature)
    # divider phases, the IP's output phases into 100 fF and the feedback tap
    duties=$(awk '$1 == "duty_pct" { print $2 }' "$out.figures")
    out_duties=$(awk '$1 == "out_duty_pct" { print $2 }' "$out.figures")
    [ -n "$duties" ] || fail "no duty_pct in $out.sim"
    [ -n "$out_duties" ] || fail "no out_duty_pct in $out.sim"
    spacing=$(highest spacing_error_ps) || fail "no spacing_error_ps in $out.sim"
    out_spacing=$(highest out_spacing_error_ps) || fail "no out_spacing_error_ps in $out.sim"
    out_swing=$(lowest out_swing_pct) || fail "no out_swing_pct in $out.sim"
    ratio=$(lowest fb_ratio) || fail "no fb_ratio in $out.sim"
    ratio_high=$(highest fb_ratio) || fail "no fb_ratio in $out.sim"
    duty_low=$(echo "$duties" | least)
    duty_high=$(echo "$duties" | greatest)
    out_low=$(echo "$out_duties" | least)
    out_high=$(echo "$out_duties" | greatest)
    figures=$(awk -v a="$duty_low" -v b="$duty_high" -v s="$spacing" -v c="$out_low" -v d="$out_high" \
        -v t="$out_spacing" -v w="$out_swing" -v r="$ratio" -v q="$ratio_high" 'BEGIN {
        printf "divider duty %.1f to %.1f%%, spacing error %.2f ps, outputs duty %.1f to %.1f%%, spacing error %.2f ps, swing %.1f%%, fb ratio %.2f to %.2f", a, b, s, c, d, t, w, r, q }')
    works=$(awk -v a="$duty_low" -v b="$duty_high" -v s="$spacing" -v c="$out_low" -v d="$out_high" \
        -v t="$out_spacing" -v w="$out_swing" -v r="$ratio" -v q="$ratio_high" 'BEGIN {
        print ((a >= 48 && b <= 52 && s <= 3 && c >= 48 && d <= 52 && t <= 3 && w >= 90 && r >= 15.99 && q <= 16.01) ? "yes" : "no") }')
    ;;
lanes)
    duties=$(awk '$1 == "duty_pct" { print $2 }' "$out.figures")
    [ -n "$duties" ] || fail "no duty_pct in $out.sim"
    spacing=$(highest spacing_error_ps) || fail "no spacing_error_ps in $out.sim"
    drift=$(highest spacing_drift_ps) || fail "no spacing_drift_ps in $out.sim"
    swing=$(lowest swing_pct) || fail "no swing_pct in $out.sim"
    skew=$(highest skew_ps) || fail "no skew_ps in $out.sim"
    duty_low=$(echo "$duties" | least)
    duty_high=$(echo "$duties" | greatest)
    figures=$(awk -v a="$duty_low" -v b="$duty_high" -v s="$spacing" -v d="$drift" -v w="$swing" -v k="$skew" 'BEGIN {
        printf "far lane duty %.1f to %.1f%%, spacing error %.2f ps (drift %.3f ps), swing %.1f%%, lane skew %.2f ps", a, b, s, d, w, k }')
    works=$(awk -v a="$duty_low" -v b="$duty_high" -v s="$spacing" -v d="$drift" -v w="$swing" 'BEGIN {
        print ((a >= 48 && b <= 52 && s <= 3 && d <= 0.02 && w >= 90) ? "yes" : "no") }')
    ;;
top)
    power=$(summary power_mw) || fail "no power_mw in $out.sim"
    slips=$(summary slips_at_power) || fail "no slips_at_power in $out.sim"
    error=$(summary phase_error_at_power_ps) || fail "no phase_error_at_power_ps in $out.sim"
    band=$(summary preset_band) || fail "no preset_band in $out.sim"
    figures=$(awk -v p="$power" -v s="$slips" -v e="$error" -v b="$band" 'BEGIN {
        printf "%.2f mW in lock, %d slips, phase error %.1f ps, preset band %d", p, s, e, b }')
    works=$(awk -v s="$slips" 'BEGIN { print ((s == 0) ? "yes" : "no") }')
    ;;
esac

# A row that the bench misses at the crossing also counts against the block.
if [ -n "$missed" ]; then
    # rows on the project's pending list are marked, and still count
    listed=$(for row in $missed; do
        if grep -q "^akaquadclock:spec:$row " signoff/pending; then echo "$row (pending)"; else echo "$row"; fi
    done | paste -s -d ' ' -)
    figures="$figures, rows missed in signoff sim: $listed"
    works=no
fi
printf '%s\t%s\t%s\t%s\t%s\t%s\t%s\n' "$block" "$label" "$corner" "$figures" "$works" "$cpu" "$commit" > "$result"
cat "$result"
