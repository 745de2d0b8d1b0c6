#!/bin/sh
# quadrature spacing and duty from the waveform that quadrature.sp leaves in $SIGNOFF_DIR
set -e
meas=build/bin/pllmeas
file=${SIGNOFF_DIR:?}/quadrature.txt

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
echo "$last" | awk -v early="$early" '$1 == "spacing_error_ps" {
  d = $3 - early; if (d < 0) d = -d; printf "spacing_drift_ps = %.6f\n", d}'

# converter outputs, renamed so that the rows judge the divider alone
$meas quad "$file" "v(ck0):v(ck180)" "v(ck90):v(ck270)" --from $from --to $to |
  awk '$1 != "duty_pct" {print "cmos_" $0}'

# single-ended duty of each CMOS phase
period=$($meas freq "$file" "v(ck0)" --from $from --to $to | awk '$1 == "period_s" {print $3}')
for phase in 0 90 180 270; do
  $meas pulse "$file" "v(ck$phase)" --from $from --to $to |
    awk -v p="$period" -v n="$phase" '$1 == "width_ps" {printf "cmos_duty_ck%s_pct = %.4f\n", n, 100 * $3 * 1e-12 / p}'
done
