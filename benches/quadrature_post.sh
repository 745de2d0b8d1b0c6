#!/bin/sh
# quadrature spacing and duty from the waveform that quadrature.sp leaves in $SIGNOFF_DIR
set -e
meas=build/bin/pllmeas
file=${SIGNOFF_DIR:?}/quadrature.txt
from=4.167e-9

# divider amplifier outputs
$meas quad "$file" "v(ip):v(in)" "v(qp):v(qn)" --from $from

# converter outputs, renamed so that the rows judge the divider alone
$meas quad "$file" "v(ck0):v(ck180)" "v(ck90):v(ck270)" --from $from |
  awk '$1 != "duty_pct" {print "cmos_" $0}'

# single-ended duty of each CMOS phase
period=$($meas freq "$file" "v(ck0)" --from $from | awk '$1 == "period_s" {print $3}')
for phase in 0 90 180 270; do
  $meas pulse "$file" "v(ck$phase)" --from $from |
    awk -v p="$period" -v n="$phase" '$1 == "width_ps" {printf "cmos_duty_ck%s_pct = %.4f\n", n, 100 * $3 * 1e-12 / p}'
done
