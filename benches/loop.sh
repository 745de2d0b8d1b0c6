#!/bin/sh
# Closed transistor loop from preset codes with a reference phase error
set -u
. benches/lib.sh
. benches/preset.sh
. benches/toplevel.sh
enter_run_folder

# lock decision: the feedback edge within window_ps of the reference edge for the last 20 cycles
window_ps=${LOOP_WINDOW_PS:-20}
phase_error=200e-12
settle_time=${LOOP_SETTLE_TIME:-0.6e-6}
period=$(calc "1 / $SIGNOFF_FREF")
probes="v(xpll.refo) v(xpll.fb) v(xpll.vtune_i) v(xpll.vtune_p) v(lockwin)"

# band and vtune_i from the oscillator at this corner
choose_preset
echo "preset_band = $preset_band"
echo "preset_vtune_i = $preset_vi"
echo "preset_error_pct = $preset_error_pct"

# open-loop run for the feedback edge times
opening=$(calc "12 * $period")
write_top open 0 1 "$opening" "$probes"
run_deck open
"$meas" edges open.txt "v(xpll.fb)" --from "$(calc "6 * $period")" > open.fb || fail "no feedback edges in the open-loop run"
"$meas" edges open.txt "v(xpll.refo)" --from "$(calc "6 * $period")" > open.ref || fail "no reference edges in the open-loop run"
"$meas" freq open.txt "v(xpll.fb)" --from "$(calc "6 * $period")" > open.freq || fail "no feedback frequency"
fb_freq=$(figure freq_hz open.freq)
echo "open_loop_error_pct = $(calc "100 * ($fb_freq - $SIGNOFF_FREF) / $SIGNOFF_FREF")"

# Delay the reference so that its edge at the detector leads the feedback edge by phase_error.
# The feedback edges before cp_en are the same in both runs, because the pumps are off until then.
fb_edge=$(sed -n 's/^edge = //p' open.fb | sed -n 2p)
ref_edge=$(sed -n 's/^edge = //p' open.ref | sed -n 1p)
[ -n "$fb_edge" ] && [ -n "$ref_edge" ] || fail "too few edges in the open-loop run"
delay=$(calc "$fb_edge - $phase_error - $ref_edge")
delay=$(calc "$delay - $period * int($delay / $period)")
delay=$(calc "($delay < 0) ? $delay + $period : $delay")
enable=$(calc "$fb_edge - 0.5 * $period")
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
