#!/bin/sh
# far-lane quadrature, duty, lane-to-lane skew, lost cycles of every lane and lane power from the
# waveform that lanes.sp leaves
set -e
meas=build/bin/pllmeas
file=${SIGNOFF_DIR:?}/lanes.txt
vdd=${SIGNOFF_VDD:?}
half=$(awk -v v="$vdd" 'BEGIN {print v / 2}')

# two adjacent windows at the end of the run, 5 cycles at tt and 4.9 to 5.1 at the other corners
early_from=13.889e-9
from=15.278e-9
to=16.667e-9

# rising-edge spacing of the four far-lane phases: ck0, ck90, ck180, ck270 in turn, each
# interval against a quarter of the period
spacing() {
  $meas spacing "$file" "v(l4_0)" "v(l4_90)" "v(l4_180)" "v(l4_270)" --from $1 --to $2 --level $half |
    awk '$1 == "spacing_error_ps" {printf "%.6f\n", $3}'
}

duty() {
  period=$($meas freq "$file" "v($1)" --from $2 --to $3 --level $half | awk '$1 == "period_s" {print $3}')
  $meas pulse "$file" "v($1)" --from $2 --to $3 --level $half |
    awk -v p="$period" '$1 == "width_ps" {printf "%.6f\n", 100 * $3 * 1e-12 / p}'
}

# far lane
$meas freq "$file" "v(l4_0)" --from $from --to $to --level $half |
  awk '$1 == "period_s" {printf "period_ps = %.3f\n", $3 * 1e12}'
last=$(spacing $from $to)
early=$(spacing $early_from $from)
echo "spacing_error_ps = $last"
echo "spacing_early_ps = $early"

# A lane that does not switch leaves the spacing empty, and then no drift is printed, so that
# the settling row fails with the others instead of reading zero.
[ -n "$last" ] && [ -n "$early" ] &&
  echo "$last $early" | awk '{d = $1 - $2; if (d < 0) d = -d; printf "spacing_drift_ps = %.6f\n", d}'
[ -n "$last" ] && $meas quad "$file" "v(l4_0):v(l4_180)" "v(l4_90):v(l4_270)" --from $from --to $to |
  awk '$1 == "spacing_error_ps" {print "differential_" $0}'

drift=0
for phase in 0 90 180 270; do
  value=$(duty l4_$phase $from $to)
  before=$(duty l4_$phase $early_from $from)
  echo "duty_ck${phase}_pct = $value"
  echo "duty_pct = $value"
  if [ -z "$value" ] || [ -z "$before" ]; then
    drift=
  elif [ -n "$drift" ]; then
    drift=$(echo "$value $before $drift" | awk '{d = $1 - $2; if (d < 0) d = -d; print (d > $3) ? d : $3}')
  fi
done
[ -n "$drift" ] && echo "duty_drift_pct = $drift"
for phase in 0 90 180 270; do
  $meas swing "$file" "v(l4_$phase)" --from $from --to $to --vdd "$vdd" | awk '{print $3}'
done | sort -g | awk 'NR == 1 {print "swing_pct = " $1}'

# lane-to-lane skew: each lane's rising edges against lane 1's, averaged over the window
# Only where the far lane switches, since lanes without edges would read as no skew. Lane 1's
# edges start a period early, so that an edge at the start of the window finds its own partner.
if [ -n "$last" ]; then
  ref_from=$(awk -v t=$from 'BEGIN {print t - 0.3e-9}')
  worst=0
  for phase in 0 90 180 270; do
    $meas edges "$file" "v(l1_$phase)" --from $ref_from --to $to --level $half | awk '{print $3}' > "$SIGNOFF_DIR/edges_ref.txt"
    spread=$(for lane in 2 3 4; do
      $meas edges "$file" "v(l${lane}_$phase)" --from $from --to $to --level $half | awk '{print $3}' |
        awk -v ref="$SIGNOFF_DIR/edges_ref.txt" '
          BEGIN { while ((getline t < ref) > 0) edge[++n] = t }
          {
            best = 1
            for (i = 2; i <= n; i++) if ((edge[i] - $1)^2 < (edge[best] - $1)^2) best = i
            sum += $1 - edge[best]; count++
          }
          END { printf "%.6f\n", sum / count * 1e12 }'
    done | awk 'BEGIN { low = 0; high = 0 } { if ($1 < low) low = $1; if ($1 > high) high = $1 } END { printf "%.6f\n", high - low }')
    echo "skew_ck${phase}_ps = $spread"
    worst=$(echo "$spread $worst" | awk '{print ($1 > $2) ? $1 : $2}')
  done
  echo "skew_ps = $worst"
fi

# Cycles of each lane output without exactly one rising edge, over both windows against the
# divider's output. A failed count prints no total, so that the row fails rather than reading zero.
total=0
for lane in 1 2 3 4; do
  for phase in 0 90 180 270; do
    missed=$($meas slips "$file" "v(l${lane}_$phase)" "v(ip):v(in)" --from $early_from --to $to --level $half |
      awk '$1 == "missed_cycles" {print $3}')
    if [ -z "$missed" ]; then
      total=
      continue
    fi
    echo "missed_l${lane}_$phase = $missed"
    if [ -n "$total" ]; then
      total=$((total + missed))
    fi
  done
done
if [ -n "$total" ]; then
  echo "missed_cycles = $total"
fi

# supply power of each lane's buffers with their samplers
power=0
for lane in 1 2 3 4; do
  value=$($meas mean "$file" "i(vlane$lane)" --from $from --to $to |
    awk -v v="$vdd" '$1 == "mean" {printf "%.6f\n", $3 * v * 1e3}')
  echo "lane${lane}_power_mw = $value"
  power=$(echo "$value $power" | awk '{print ($1 > $2) ? $1 : $2}')
done
echo "lane_power_mw = $power"
