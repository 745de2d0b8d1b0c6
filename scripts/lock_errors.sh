#!/bin/sh
# Pairs each reference edge from time $3 (default 0) with the nearest feedback edge: prints time
# and error in ps. The clocks are read at vdd/2, from SIGNOFF_VDD or 1.2 V.
set -eu
meas=$(cd "$(dirname "$0")/.." && pwd)/build/bin/pllmeas
level=$(awk -v v="${SIGNOFF_VDD:-1.2}" 'BEGIN { print v / 2 }')
"$meas" edges "$1" "v(xpll.refo)" --from "${3:-0}" --level "$level" | sed -n 's/^edge = //p' > "$2.ref"
"$meas" edges "$1" "v(xpll.fb)" --from "${3:-0}" --level "$level" | sed -n 's/^edge = //p' > "$2.fb"
awk 'NR == FNR { fb[n++] = $1; next }
     { best = 1e9; for (k = 0; k < n; k++) { d = fb[k] - $1; if (d * d < best * best) best = d }
       printf "%.6e %.3f\n", $1, best * 1e12 }' "$2.fb" "$2.ref" > "$2"
rm -f "$2.ref" "$2.fb"
