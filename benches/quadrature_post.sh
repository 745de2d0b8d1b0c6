#!/bin/sh
# quadrature spacing and duty from the waveform that quadrature.sp leaves in $SIGNOFF_DIR
set -e
meas=build/bin/pllmeas
file=${SIGNOFF_DIR:?}/quadrature.txt
half=$(awk -v v="${SIGNOFF_VDD:?}" 'BEGIN {print v / 2}')

# two adjacent 5-cycle windows at the end of the run
early_from=9.722e-9
from=11.111e-9
to=12.5e-9

# divider amplifier outputs
last=$($meas quad "$file" "v(ip):v(in)" "v(qp):v(qn)" --from $from --to $to)
echo "$last"
early=$($meas quad "$file" "v(ip):v(in)" "v(qp):v(qn)" --from $early_from --to $from |
  awk '$1 == "spacing_error_ps" {print $3}')
echo "spacing_early_ps = $early"
[ -n "$early" ] && echo "$last" | awk -v early="$early" '$1 == "spacing_error_ps" {
  d = $3 - early; if (d < 0) d = -d; printf "spacing_drift_ps = %.6f\n", d}'

# converter outputs, renamed so that the rows judge the divider alone
$meas quad "$file" "v(ck0):v(ck180)" "v(ck90):v(ck270)" --from $from --to $to |
  awk '$1 != "duty_pct" {print "cmos_" $0}'

# single-ended duty of each CMOS phase
period=$($meas freq "$file" "v(ck0)" --from $from --to $to --level $half | awk '$1 == "period_s" {print $3}')
for phase in 0 90 180 270; do
  $meas pulse "$file" "v(ck$phase)" --from $from --to $to --level $half |
    awk -v p="$period" -v n="$phase" '$1 == "width_ps" {
      duty = 100 * $3 * 1e-12 / p
      printf "cmos_duty_ck%s_pct = %.4f\ncmos_duty_pct = %.4f\n", n, duty, duty}'
done

# phase-buffer outputs at vdd/2
for phase in 0 90 180 270; do
  $meas pulse "$file" "v(ph$phase)" --from $from --to $to --level $half |
    awk -v n="$phase" '$1 == "duty_pct" {print "out_duty_ph" n "_pct = " $3; print "out_duty_pct = " $3}'
done
$meas spacing "$file" "v(ph0)" "v(ph90)" "v(ph180)" "v(ph270)" --from $from --to $to --level $half |
  awk '$1 == "spacing_error_ps" {print "out_spacing_error_ps = " $3}'
for phase in 0 90 180 270; do
  $meas swing "$file" "v(ph$phase)" --from $from --to $to --vdd "$SIGNOFF_VDD" | awk '{print $3}'
done | sort -g | awk 'NR == 1 {print "out_swing_pct = " $1}'

# Taps per feedback cycle. The last window is shorter than one feedback cycle, so this reads
# from 5.556 ns, where the phase buffers' duty loops have let the tap switch at every corner.
$meas cycles "$file" "v(tap0)" "v(fb)" --from 5.556e-9 --to $to --level $half |
  awk '$1 == "cycles" {print "fb_ratio = " $3}'
