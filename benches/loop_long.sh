#!/bin/sh
# Closed transistor loop in one run from preset codes with a reference phase error (the long form)
set -u
. benches/lib.sh
. benches/preset.sh
. benches/toplevel.sh
enter_run_folder
build_lock_detector
half=$(calc "$SIGNOFF_VDD / 2")

# The run starts 200 ps off and lasts 1.2 µs, which takes in the settling and the 64 clean
# ctrl_clk cycles that the logic's lock detector needs. The feedback edge must also stay within
# 50 ps of the reference edge over the last 20 cycles.
window_ps=50
phase_error=200e-12
settle_time=1.2e-6
probes="v(xpll.refo) v(xpll.fb) v(xpll.vtune_i) v(xpll.vtune_p) v(lockwin) v(lock) v(lost)"

# band and vtune_i from the oscillator at this corner, with vtune_p at the filter's rest of vdd/2
choose_preset
echo "preset_band = $preset_band"
echo "preset_vtune_i = $preset_vi"
echo "preset_error_pct = $preset_error_pct"

# open-loop run, then the reference delayed so that it leads by phase_error at the detector
align_reference "$phase_error" "v(xpll.refo) v(xpll.fb)"
fb_freq=$(figure freq_hz open.freq)
echo "open_loop_error_pct = $(calc "100 * ($fb_freq - $SIGNOFF_FREF) / $SIGNOFF_FREF")"
stop=$(calc "$enable + $settle_time")

# closed run with the logic's lock detector clocked by ctrl_clk
{
    top_deck_head "akaquadclock closed loop, long form"
    cat <<EOF

* reference through its source impedance
vref refsource 0 pulse(0 {vdd} $delay 60p 60p {0.5/fref-60p} {1/fref})
rref refsource ref 50
EOF
    lock_detector "$enable"
    top_circuit "$enable"
    top_tran_head "$stop" "$probes"
    cat <<EOF
run
wrdata closed.txt $probes
rusage everything
.endc
.end
EOF
} > closed.sp
run_deck closed

# lock decision on the detector's inputs and the logic's lock output
"$meas" lock closed.txt "v(xpll.refo)" "v(xpll.fb)" --from "$enable" --window-ps "$window_ps" --last 20 --level "$half" > closed.lock \
    || fail "lock measurement failed"
cat closed.lock
lock_time=$("$meas" events closed.txt "v(lock)" --level "$half" 2> /dev/null | sed -n 's/^edge = //p' | head -n 1)
lost_count=$("$meas" events closed.txt "v(lost)" --level "$half" 2> /dev/null | grep -c '^edge = ')
"$meas" mean closed.txt "v(lock)" --from "$(calc "$stop - 20 / $SIGNOFF_FREF")" > closed.held || fail "no lock output"
held=$(calc "$(figure mean closed.held) > 0.99 * $SIGNOFF_VDD")
[ -n "$lock_time" ] && echo "detector_lock_us = $(calc "($lock_time - $enable) * 1e6")"
echo "detector_lost = $lost_count"
echo "detector_locked = $(calc "$held == 1 && $lost_count == 0")"
echo "window_ps = $window_ps"
cpu=$(cpu_seconds closed)
[ -n "$cpu" ] || fail "no CPU time in closed.log"
echo "cpu_s_per_us = $(calc "$cpu / ($stop * 1e6)")"
