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
# A band that does not tune leaves the figure unmeasured (pllmeas exit 1), so its row fails
# while the other rows of the run are still judged. Bad input (exit 2) fails the bench.
status=0
"$meas" hold vco_cold.txt vco_hot.txt --vlow 0.3 --vmid "$vmid" --vhigh 0.9 \
    --target-low "$(awk 'BEGIN { print 32 * 220e6 }')" --target-high "$(awk 'BEGIN { print 32 * 230e6 }')" \
    --step-pct "$step" --count-error "$(awk 'BEGIN { print 2 / 180 }')" || status=$?
[ "$status" -le 1 ] || fail "pllmeas hold failed on its input"
[ "$status" -eq 0 ] || echo "$script: hold_margin_pct not measured" >&2
least_swing
