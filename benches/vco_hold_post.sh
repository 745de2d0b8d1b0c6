#!/bin/sh
# vco_hold bench figures from the staircase runs in $SIGNOFF_DIR
set -e
. benches/vco_lib.sh

measure_stairs
corner_bands
table "vco_run1.txt vco_run3.txt" -40 > vco_cold.txt
table "vco_run1.txt vco_run4.txt" 125 > vco_hot.txt

# hold over temperature
# hold_margin_pct is the least share of a band's reach that is left when the die moves from
# one temperature extreme to the other after lock, at the corner's process and supply. For
# every 32 fref from 7.04 to 7.36 GHz and every band whose vmid frequency at the lock
# temperature lies within half a band step plus two counts in 180 of 32 fref (the bands that
# the search can end on), the reach is read at both temperatures on the side of vmid where
# 32 fref lies. The reach is the frequency span from vmid to 0.3 or 0.9 V, and the margin is the
# part of it beyond 32 fref. Negative means that vtune_i leaves 0.3 to 0.9 V.
# Where 32 fref lies beyond that offset of the slowest or the fastest band, the search ends on
# that end band, so its window is carried on to the end of the range. pllmeas hold leaves such
# a corner unmeasured, so the margin is taken here and checked against pllmeas wherever that
# measures.
# A band that does not tune, or a gap between the windows, leaves the figure unmeasured, so its
# row fails while the other rows of the run are still judged.
low=$(awk 'BEGIN { print 32 * 220e6 }')
high=$(awk 'BEGIN { print 32 * 230e6 }')
count_error=$(awk 'BEGIN { print 2 / 180 }')
status=0
awk -v vlow=0.3 -v vmid="$vmid" -v vhigh=0.9 -v low="$low" -v high="$high" \
    -v step="$step" -v count_error="$count_error" '
    function near(a, b) { return (a - b) < 1e-6 && (b - a) < 1e-6 }
    function margin(t, l, m, h) { return t >= m ? 100 * (h - t) / (h - m) : 100 * (t - l) / (m - l) }
    FNR == 1 { table++ }
    /^#/ { next }
    {
        b = $1; seen[table, b] = 1; bands[b] = 1
        if (near($2, vlow)) f[table, b, "l"] = $3
        if (near($2, vmid)) f[table, b, "m"] = $3
        if (near($2, vhigh)) f[table, b, "h"] = $3
    }
    # lock in table t, then move to table 3 - t
    function worst(t,    o, b, n, i, j, slow, fast, lo, hi, k, target, m, reached) {
        o = 3 - t
        for (b in bands) {
            if (!((t, b) in seen) || !((o, b) in seen)) { message = "band " b " is missing from a table"; return 0 }
            for (i = 1; i <= 2; i++) {
                k = (i == 1) ? t : o
                if (!((k, b, "l") in f) || !((k, b, "m") in f) || !((k, b, "h") in f)) { message = "band " b " lacks a point at vlow, vmid or vhigh"; return 0 }
                if (!(f[k, b, "l"] < f[k, b, "m"] && f[k, b, "m"] < f[k, b, "h"])) { message = "band " b " does not rise through vlow, vmid and vhigh"; return 0 }
            }
            if (slow == "" || f[t, b, "m"] < f[t, slow, "m"]) slow = b
            if (fast == "" || f[t, b, "m"] > f[t, fast, "m"]) fast = b
        }
        least[t] = ""
        n = 0
        for (b in bands) {
            lo = f[t, b, "m"] / (1 + offset); if (b == slow || lo < low) lo = low
            hi = f[t, b, "m"] / (1 - offset); if (b == fast || hi > high) hi = high
            if (lo > hi) continue
            n++; from[n] = lo; to[n] = hi
            for (i = 1; i <= 2; i++) {
                target = (i == 1) ? lo : hi
                m = margin(target, f[t, b, "l"], f[t, b, "m"], f[t, b, "h"])
                k = margin(target, f[o, b, "l"], f[o, b, "m"], f[o, b, "h"])
                if (k < m) m = k
                if (least[t] == "" || m < least[t]) { least[t] = m; band[t] = b; at[t] = target }
            }
        }
        for (i = 2; i <= n; i++)
            for (j = i; j > 1 && from[j] < from[j - 1]; j--) {
                k = from[j]; from[j] = from[j - 1]; from[j - 1] = k
                k = to[j]; to[j] = to[j - 1]; to[j - 1] = k
            }
        reached = low
        for (i = 1; i <= n && from[i] <= reached; i++) if (to[i] > reached) reached = to[i]
        if (n == 0 || reached < high) { message = sprintf("no band reaches %.9g Hz", reached); return 0 }
        return 1
    }
    END {
        offset = 0.5 * step / 100 + count_error
        if (!worst(1) || !worst(2)) { print "hold: " message > "/dev/stderr"; exit 1 }
        w = (least[1] <= least[2]) ? 1 : 2
        printf "hold_margin_pct = %.9g\nhold_cold_lock_pct = %.9g\nhold_hot_lock_pct = %.9g\n", least[w], least[1], least[2]
        printf "hold_band = %d\nhold_target_ghz = %.9g\nhold_locked_cold = %d\n", band[w], at[w] * 1e-9, w == 1
    }' vco_cold.txt vco_hot.txt > vco_hold.txt || status=$?
[ "$status" -le 1 ] || fail "the hold tables could not be read"
if [ "$status" -eq 0 ]; then
    cat vco_hold.txt
else
    echo "$script: hold_margin_pct not measured" >&2
fi

# pllmeas check where the search's offset alone covers the range
check=0
"$meas" hold vco_cold.txt vco_hot.txt --vlow 0.3 --vmid "$vmid" --vhigh 0.9 \
    --target-low "$low" --target-high "$high" \
    --step-pct "$step" --count-error "$count_error" > vco_hold_check.txt 2> vco_hold_check.log || check=$?
[ "$check" -le 1 ] || fail "pllmeas hold failed on its input"
if [ "$check" -eq 0 ]; then
    [ "$status" -eq 0 ] || fail "pllmeas hold measured a margin that the bench did not"
    awk 'FNR == NR { value[$1] = $3; next } $1 in value {
            d = $3 - value[$1]; if (d < 0) d = -d; if (d > 1e-6 * (1 + (value[$1] < 0 ? -value[$1] : value[$1]))) bad = 1 }
        END { exit bad }' vco_hold.txt vco_hold_check.txt || fail "the hold margin differs from pllmeas hold"
fi
least_swing
