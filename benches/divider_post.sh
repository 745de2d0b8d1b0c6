#!/bin/sh
# divider fmax from the points that divider.sp leaves in $SIGNOFF_DIR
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

# The deck bisects for the edges of the pass band, so the points judged here
# must show one band, and each edge must be one grid step wide (0.25 GHz below
# 7 GHz, 0.1 GHz above). Otherwise the deck and this script disagree.
awk '
  function step(f) { return f < 6.99e9 ? 0.25e9 : 0.1e9 }
  $2 == 1 { if (ended) split_band = 1; if (low == "") low = $1; high = $1; if ($1 > 7.19e9 && $1 < 7.21e9) anchor = 1 }
  $2 == 0 { if (high == "") below = $1; else if (above == "") { above = $1; ended = 1 } }
  END {
    if (split_band) { print "divider_post: the passing points are not one band" > "/dev/stderr"; exit 1 }
    if (high == "") exit 0
    if (above == "" ? high < 11.99e9 : above - high > 1.02 * step(high)) {
      printf "divider_post: the upper edge is not resolved above %.4f GHz\n", high / 1e9 > "/dev/stderr"; exit 1 }
    if (anchor && (below == "" ? low > 4.01e9 : low - below > 1.02 * step(below))) {
      printf "divider_post: the lower edge is not resolved below %.4f GHz\n", low / 1e9 > "/dev/stderr"; exit 1 }
  }' "$table" || exit 1

# With the 300 mV sine drive the latches race at low input frequency. The low end
# of the working span that reaches 7.2 GHz is printed as span_low_ghz, and fmax is
# read from there up, or from 6 GHz up when 7.2 GHz fails. A span that starts
# below 6 GHz gives the same fmax as a start at 6 GHz, because the passing points
# are one band.
low=$(awk '$1 <= 7.21e9 {if ($2 == 0) low = ""; else if (low == "") low = $1}
  END {if (low != "") print low}' "$table")
awk -v low="${low:-5.99e9}" '$1 >= low - 1e6' "$table" > "$table.vco"
$meas fmax "$table.vco"
[ -z "$low" ] || awk -v low="$low" 'BEGIN {printf "span_low_ghz = %.4f\n", low / 1e9}'
