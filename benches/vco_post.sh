#!/bin/sh
# vco bench figures from the staircase runs in $SIGNOFF_DIR
set -e
. benches/vco_lib.sh

measure_stairs
corner_bands
cat vco_bands.txt

# target band: supply pushing
awk '$1 == "vco_run5.txt"' vco_points.txt > vco_target.txt
[ "$(wc -l < vco_target.txt)" -eq 5 ] || fail "the target run has $(wc -l < vco_target.txt) stairs, 5 expected"
awk '
    { freq[NR] = $8; band = $3 }
    END {
        print "target_band = " band
        printf "pushing_mhz_per_v = %.6g\n", (freq[3] - freq[2]) / 0.06 / 1e6
        printf "pushing_vtp_follows_mhz_per_v = %.6g\n", (freq[4] - freq[5]) / 0.06 / 1e6
    }' vco_target.txt

# swing and current in the target band at vmid
first_end=$(awk 'NR == 1 { print $7 }' vco_target.txt)
awk 'NR == 1 { printf "swing_vpp = %.6g\n", $9 }' vco_target.txt
"$meas" mean vco_run5.txt 'i(vddvco)' --from "$(awk -v t="$first_end" -v w=$window 'BEGIN { print t - w }')" \
    --to "$first_end" | awk '$1 == "mean" { printf "ivco_ma = %.6g\n", -$3 * 1e3 }'
least_swing
