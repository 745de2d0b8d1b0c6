#!/bin/sh
# vco bench figures from the wrdata files in $SIGNOFF_DIR
set -e

meas=build/bin/pllmeas
dir=${SIGNOFF_DIR:?}
table=$dir/vco_table.txt

# skip the first 120 cycles at the slowest band (6.3 GHz) of the 160 that the deck runs
settle=$(awk 'BEGIN { printf "%.4g", 120 / 6.3e9 }')

frequency() {
  value=$($meas freq "$1" 'v(outp):v(outn)' --from $settle | awk '$1 == "freq_hz" { print $3 }')
  if [ -z "$value" ]; then
    echo "vco_post: no frequency in $1" >&2
    exit 1
  fi
  echo "$value"
}

swing() {
  awk -v from=$settle 'NR > 1 && $1 >= from {
      d = $2 - $3
      if (n++ == 0 || d > hi) hi = d
      if (n == 1 || d < lo) lo = d
    }
    END { print hi - lo }' "$1"
}

# tuning table
echo "# band vtune_i freq_hz" > "$table"
for band in 0 1 2 3 4 5 6 7; do
  for vtune in 0.3 0.45 0.6 0.75 0.9; do
    freq=$(frequency "$dir/vco_b${band}_v${vtune}.txt")
    echo "$band $vtune $freq" >> "$table"
  done
done

# band figures
$meas bands "$table"

# vtune_i at 7.2 GHz, for bands that reach it
for band in 0 1 2 3 4 5 6 7; do
  if vtune=$($meas interp "$table" --band $band --target 7.2e9 2>/dev/null); then
    echo "$vtune" | awk -v band=$band '{ print "vtune_7200mhz_b" band " = " $3 }'
  fi
done

# proportional gain in band 3
low=$(frequency "$dir/vco_p0.4.txt")
high=$(frequency "$dir/vco_p0.8.txt")
awk -v low=$low -v high=$high 'BEGIN { printf "kvp_mhz_per_v = %.6g\n", (high - low) / 0.4 / 1e6 }'

# swing and supply current in band 3 at vtune_i = 0.6 V
reference=$dir/vco_b3_v0.6.txt
swing "$reference" | awk '{ printf "swing_vpp = %.6g\n", $1 }'
$meas mean "$reference" 'i(vddvco)' --from $settle | awk '$1 == "mean" { printf "ivco_ma = %.6g\n", -$3 * 1e3 }'

# least swing over the sweep
for file in "$dir"/vco_b*_v*.txt; do
  swing "$file"
done | sort -g | head -1 | awk '{ printf "swing_min_vpp = %.6g\n", $1 }'
