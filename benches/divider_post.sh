#!/bin/sh
# divider fmax from the sweep files that divider.sp leaves in $SIGNOFF_DIR
meas=build/bin/pllmeas
table="$SIGNOFF_DIR/divider_table.txt"
: > "$table"

# A point toggles correctly when both I and Q run at exactly half the input
# over the last 24 input cycles with at least 0.4 V peak-to-peak differential.
for file in "$SIGNOFF_DIR"/divider_*.txt; do
  [ "$file" = "$table" ] && continue
  fin=$($meas freq "$file" "v(ckp):v(ckn)" | awk '$1 == "freq_hz" {print $3}')
  [ -n "$fin" ] || { echo "divider_post: no input clock in $file" >&2; exit 1; }
  from=$(awk -v f="$fin" 'BEGIN {printf "%.6e", 24 / f}')
  ok=1
  for output in "v(ip):v(in)" "v(qp):v(qn)"; do
    result=$($meas ratio "$file" "v(ckp):v(ckn)" "$output" --from "$from") || result=""
    good=$(echo "$result" | awk '
      $1 == "ratio" {ratio = $3}
      $1 == "swing_v" {swing = $3}
      END {print (ratio != "" && ratio > 1.99 && ratio < 2.01 && swing >= 0.4) ? 1 : 0}')
    [ "$good" = 1 ] || ok=0
  done
  echo "$fin $ok" >> "$table"
done

sort -g "$table" -o "$table"
awk '{printf "divider point %.3f GHz ok %d\n", $1 / 1e9, $2}' "$table" >&2

# The sine drive slews too slowly below about 5 GHz at the slow corner and the
# latches race, so fmax is taken from 6 GHz up, below the lowest VCO band at
# every corner. The lowest frequency of the working span is printed beside it.
awk '$1 >= 5.99e9' "$table" > "$table.vco"
$meas fmax "$table.vco"
awk '$1 <= 7.2e9 {if ($2 == 0) fmin = ""; else if (fmin == "") fmin = $1}
  END {if (fmin != "") printf "fmin_ghz = %.4f\n", fmin / 1e9}' "$table"
