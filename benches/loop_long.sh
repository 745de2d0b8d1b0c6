#!/bin/sh
# Closed transistor loop in one run from preset codes with a reference phase error (the long form)
set -u
. benches/lib.sh
. benches/preset.sh
. benches/toplevel.sh
enter_run_folder

# Lock decision: the feedback edge within window_ps of the reference edge for the last 20 cycles.
# The window holds the settled static phase error and is a quarter of the detector's 200 ps
# lock-window flag, which is what the logic will use.
window_ps=50
phase_error=200e-12
settle_time=0.6e-6
probes="v(xpll.refo) v(xpll.fb) v(xpll.vtune_i) v(xpll.vtune_p) v(lockwin)"

# band and vtune_i from the oscillator at this corner
choose_preset
echo "preset_band = $preset_band"
echo "preset_vtune_i = $preset_vi"
echo "preset_error_pct = $preset_error_pct"

# open-loop run, then the reference delayed so that it leads by phase_error at the detector
align_reference "$phase_error" "$probes"
fb_freq=$(figure freq_hz open.freq)
echo "open_loop_error_pct = $(calc "100 * ($fb_freq - $SIGNOFF_FREF) / $SIGNOFF_FREF")"
stop=$(calc "$enable + $settle_time")
write_top closed "$delay" "$enable" "$stop" "$probes"
run_deck closed

# lock decision on the detector's inputs
"$meas" lock closed.txt "v(xpll.refo)" "v(xpll.fb)" --from "$enable" --window-ps "$window_ps" --last 20 > closed.lock \
    || fail "lock measurement failed"
cat closed.lock
echo "window_ps = $window_ps"
cpu=$(cpu_seconds closed)
[ -n "$cpu" ] || fail "no CPU time in closed.log"
echo "cpu_s_per_us = $(calc "$cpu / ($stop * 1e6)")"
