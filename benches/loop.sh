#!/bin/sh
# Closed loop in the two-run form, after the model bench's own measurements and model run
set -u
. benches/lib.sh
. benches/model_lib.sh
. benches/toplevel.sh
. benches/settle.sh
enter_run_folder
build_lock_detector
model="$root/build/bin/pllmodel"

# Both runs hold the blocks that only drive the outputs as the loads that the loop sees.
loop_top_netlist loop_top.sp
top_netlist=$PWD/loop_top.sp

# The settling run starts with the feedback edge 200 ps behind the reference and runs a fixed
# count of reference cycles, long enough for the settling and the 64 clean ctrl_clk cycles that
# the lock detector needs. The settled error is read over the last 20 cycles.
settle_error=200e-12
settle_cycles=170

# The transistor run holds vtune_i while the oscillator starts and settles, trims the held level
# until the feedback runs at fref, closes the loop in lock and steps the reference 100 ps later
# two cycles after cp_en. It lasts until two cycles past the model's zero crossing, within 28
# to 32 cycles, and takes the upper bound where the model does not cross within 60 cycles.
step_ps=100
step_settle_cycles=2
step_probes="v(xpll.refo) v(xpll.fb) v(lockwin) v(xpll.vtune_i) v(xpll.vtune_p)"

# model parameters at the corner and the model's trim
measure_loop_params model.params > model.measured
sed 's/^\([a-z]\)/model_\1/' model.measured
run_model model.params --seeds 1 > model.figures
sed 's/^\([a-z]\)/model_\1/' model.figures
model_cpu_seconds > model_cpu.txt
echo "model_cpu_s = $(cat model_cpu.txt)"
preset_band=$(figure preset_band model.measured)
preset_vi=$(figure preset_vtune_i model.measured)
preset_ip_code=$(figure ip_code model.figures)
div_delay=$(awk '$1 == "div_delay_s" { print $2 }' model.params)
[ -n "$div_delay" ] || fail "no div_delay_s in model.params"
period=$(calc "1 / $SIGNOFF_FREF")
half=$(calc "$SIGNOFF_VDD / 2")
echo "preset_band = $preset_band"
echo "preset_vtune_i = $preset_vi"
echo "preset_ip_code = $preset_ip_code"

# settling run: a short open run aligns the reference, then the run itself
write_settle settle_align 0 1 "$(calc "4 * $period")" "$preset_band" model.params "$preset_vi" 0
run_deck settle_align
# The alignment takes the first edge of each clock, so they are read as single events.
align_from=$(calc "2 * $period")
"$meas" events settle_align.txt "v(fb)" --from "$align_from" --level "$half" > settle_align.fb ||
    fail "no feedback edges in the alignment run"
"$meas" events settle_align.txt "v(refo)" --from "$align_from" --level "$half" > settle_align.ref ||
    fail "no reference edges in the alignment run"
"$meas" events settle_align.txt "v(fbsource)" --from "$align_from" --level "$half" > settle_align.source ||
    fail "no behavioural feedback edges in the alignment run"
fb_edge=$(sed -n 's/^edge = //p' settle_align.fb | sed -n 1p)
ref_edge=$(sed -n 's/^edge = //p' settle_align.ref | sed -n 1p)
source_edge=$(sed -n 's/^edge = //p' settle_align.source | sed -n 1p)
[ -n "$fb_edge" ] && [ -n "$ref_edge" ] && [ -n "$source_edge" ] || fail "too few edges in the alignment run"

# The behavioural chain's delay is the measured divider delay less that of the real driver.
driver_delay=$(calc "$fb_edge - $source_edge")
chain_delay=$(calc "($div_delay > $driver_delay) ? $div_delay - $driver_delay : 0")
echo "behavioural_driver_delay_ps = $(calc "$driver_delay * 1e12")"
echo "behavioural_chain_delay_ps = $(calc "$chain_delay * 1e12")"
fb_edge=$(calc "$fb_edge + $chain_delay")
delay=$(calc "$fb_edge - $settle_error - $ref_edge")
delay=$(calc "$delay - $period * int($delay / $period)")
delay=$(calc "($delay < 0) ? $delay + $period : $delay")
settle_enable=$(calc "$fb_edge + 1.5 * $period")
settle_stop=$(calc "$settle_enable + $settle_cycles * $period")

write_settle settle "$delay" "$settle_enable" "$settle_stop" "$preset_band" model.params "$preset_vi" "$chain_delay"
run_deck settle
"$meas" lock settle.txt "v(refo)" "v(fb)" --from "$settle_enable" --window-ps 50 --last 20 --level "$half" > settle.lock \
    || fail "lock measurement of the settling run failed"
"$meas" mean settle.txt "v(lock)" --from "$(calc "$settle_stop - 20 * $period")" > settle.held \
    || fail "no lock output in the settling run"
lock_time=$("$meas" events settle.txt "v(lock)" --level "$half" 2> /dev/null | sed -n 's/^edge = //p' | head -n 1)
lost_count=$("$meas" events settle.txt "v(lost)" --level "$half" 2> /dev/null | grep -c '^edge = ')
lock_end=$(calc "$(figure mean settle.held) > 0.99 * $SIGNOFF_VDD")
settle_slips=$(figure slips settle.lock)
settle_cpu=$(cpu_seconds settle)
[ -n "$settle_cpu" ] || fail "no CPU time in settle.log"

# The settling run passes when the logic's detector declares lock and holds it to the end, and
# the feedback never slips a cycle.
settle_locked=0
if [ -n "$lock_time" ]; then
    echo "behavioural_lock_us = $(calc "($lock_time - $settle_enable) * 1e6")"
    settle_locked=$(calc "$lock_end == 1 && $lost_count == 0 && $settle_slips == 0")
fi
echo "behavioural_locked = $settle_locked"
echo "behavioural_slips = $settle_slips"
echo "behavioural_error_ps = $(figure final_error_ps settle.lock)"
echo "behavioural_max_error_ps = $(figure max_error_ps settle.lock)"
echo "behavioural_lost = $lost_count"
echo "behavioural_cpu_s = $settle_cpu"

# The proportional pump's UP and DN mismatch moves vtune_p once the loop closes, and the integral
# path takes that back over hundreds of cycles. Both step runs therefore start from the loop's own
# rest point, which the model finds in a closed run of 2000 cycles from the preset.
"$model" step model.params --band "$preset_band" --vtune-i "$preset_vi" --ip-code "$preset_ip_code" \
    --step-ps 0 --cycles 1 --settle 2000 > model_rest.txt || fail "pllmodel step failed (see $SIGNOFF_DIR/model_rest.txt)"
rest_vi=$(figure start_vtune_i model_rest.txt)
echo "rest_vtune_i = $rest_vi"

# model trajectory of the same step, which also sets the length of the transistor run
"$model" step model.params --band "$preset_band" --vtune-i "$rest_vi" --ip-code "$preset_ip_code" \
    --step-ps "$step_ps" --cycles 60 --before "$step_settle_cycles" > model_step_long.txt \
    || fail "pllmodel step failed (see $SIGNOFF_DIR/model_step_long.txt)"
model_zero=$(sed -n 's/^zero_crossing_cycle = //p' model_step_long.txt)
step_cycles=32
[ -n "$model_zero" ] && step_cycles=$(calc "($model_zero + 2 < 28) ? 28 : (($model_zero + 2 > 32) ? 32 : $model_zero + 2)")
"$model" step model.params --band "$preset_band" --vtune-i "$rest_vi" --ip-code "$preset_ip_code" \
    --step-ps "$step_ps" --cycles "$step_cycles" --before "$step_settle_cycles" > model_step.txt \
    || fail "pllmodel step failed (see $SIGNOFF_DIR/model_step.txt)"
sed -n 's/^error_ps = //p' model_step.txt > model.trajectory
model_before=$(figure before_ps model_step.txt)
echo "model_step_before_ps = $model_before"
echo "model_step_peak_error_ps = $(figure peak_error_ps model_step.txt)"
echo "model_step_peak_cycle = $(figure peak_cycle model_step.txt)"
sed -n 's/^zero_crossing_cycle = /model_step_zero_crossing_cycle = /p' model_step.txt

# transistor run: the whole PLL, held at the rest point and trimmed to fref in fourteen open cycles,
# then aligned in lock, takes the reference step
preset_vi=$rest_vi
write_step step 14.2 0 "$step_settle_cycles" "${step_ps}e-12" "$step_cycles" "$step_probes" "$model_kvi"
run_deck step
step_time=$(sed -n 's/^step_time_s = //p' step.log | tail -n 1)
[ -n "$step_time" ] || fail "the transistor run never reached its step"
for name in first_error second_error slope; do
    value=$(sed -n "s/^trim_${name}_hz[a-z_]* = //p" step.log | tail -n 1)
    [ -n "$value" ] || fail "no trim_$name in step.log"
    eval "trim_$name=$value"
done
hold_level=$(sed -n 's/^hold_level_v = //p' step.log | tail -n 1)
[ -n "$hold_level" ] || fail "no hold level in step.log"
echo "check_trim_first_error_mhz = $(calc "$trim_first_error / 1e6")"
echo "check_trim_second_error_mhz = $(calc "$trim_second_error / 1e6")"
echo "check_trim_slope_mhz_per_v = $(calc "$trim_slope / 1e6")"
echo "check_hold_level_v = $hold_level"
"$meas" lock step.txt "v(xpll.refo)" "v(xpll.fb)" --from "$enable" --window-ps 50 --last "$step_cycles" --level "$half" \
    > step.lock || fail "edge count of the transistor run failed"
sh "$root/scripts/lock_errors.sh" step.txt step.errors "$enable" || fail "no edge pairs in the transistor run"

# error per reference cycle from the step, as the model prints it
awk -v t="$step_time" '$1 <= t { before = $2 } $1 > t { print $2 } END { print before > "step.before" }' step.errors |
    head -n "$step_cycles" > step.trajectory
[ "$(wc -l < step.trajectory)" -eq "$step_cycles" ] || fail "the transistor run gave fewer than $step_cycles cycles after the step"
check_before=$(cat step.before)
[ -n "$check_before" ] || fail "no reference edge before the step"
awk -v s="$step_ps" '
    function magnitude(x) { return x < 0 ? -x : x }
    { error[NR - 1] = $1 }
    END {
        for (k = 0; k < NR; k++) {
            if (k == 0 || magnitude(error[k]) > magnitude(peak)) { peak = error[k]; at = k }
            if (zero == "" && k > 0 && (error[k - 1] < 0) != (error[k] < 0)) zero = k
        }
        print "peak_error_ps = " peak
        print "peak_cycle = " at
        if (zero != "") print "zero_crossing_cycle = " zero
        for (k = at; k < NR; k++) if (magnitude(error[k]) < s / 2) { print "settled_cycle = " k; break }
    }' step.trajectory > step.figures
check_peak=$(figure peak_error_ps step.figures)
check_peak_cycle=$(figure peak_cycle step.figures)
check_zero=$(sed -n 's/^zero_crossing_cycle = //p' step.figures)
check_settled=$(sed -n 's/^settled_cycle = //p' step.figures)

# The flag is cleared every other cycle, so one raised after the error has settled shows as a
# rising edge of lockwin.
flags_after=0
if [ -n "$check_settled" ]; then
    settled_time=$(awk -v t="$step_time" -v k="$check_settled" '$1 > t { if (n++ == k) { print $1; exit } }' step.errors)
    flags_after=$("$meas" events step.txt "v(lockwin)" --level "$half" --from "$settled_time" 2> /dev/null | grep -c '^edge = ')
fi
"$meas" mean step.txt "v(lockwin)" --from "$(calc "$stop - 2 * $period")" > step.flag || fail "no lockwin in the transistor run"
flag_end=$(calc "$(figure mean step.flag) > $half")

check_ref=$(figure ref_edges step.lock)
check_fb=$(figure fb_edges step.lock)
check_slips=$(figure slips step.lock)
echo "check_ref_edges = $check_ref"
echo "check_fb_edges = $check_fb"
echo "check_slips = $check_slips"
echo "check_before_ps = $check_before"
echo "check_peak_error_ps = $check_peak"
echo "check_peak_cycle = $check_peak_cycle"
if [ -n "$check_zero" ]; then
    echo "check_zero_crossing_cycle = $check_zero"
    echo "check_zero_crossing_ns = $(calc "$check_zero * $period * 1e9")"
fi
[ -n "$check_settled" ] && echo "check_settled_cycle = $check_settled"
echo "check_flags_after_settling = $flags_after"
echo "check_flag_at_end = $flag_end"

# The transistor run passes with one feedback edge for each reference edge, a first peak of the
# step's sign at the step, a zero crossing inside the run, and no flag once the error is inside
# half the step.
count_right=$(calc "$check_ref == $check_fb && $check_slips == 0 && $check_ref >= $step_settle_cycles + $step_cycles")
sign_right=$(calc "$check_peak < 0 && $check_peak_cycle < 3")
shape_right=0
if [ -n "$check_zero" ] && [ -n "$check_settled" ]; then
    shape_right=$(calc "$flags_after == 0 && $flag_end == 0")
fi
check_locked=$(calc "$count_right == 1 && $sign_right == 1 && $shape_right == 1")
echo "check_locked = $check_locked"
echo "locked = $(calc "$settle_locked == 1 && $check_locked == 1")"
step_cpu=$(cpu_seconds step)
[ -n "$step_cpu" ] || fail "no CPU time in step.log"
echo "check_cpu_s = $step_cpu"
echo "check_cpu_s_per_us = $(calc "$step_cpu / ($stop * 1e6)")"

# Model agreement: the largest difference of the two responses over the run, as a share of the
# step. Each response is the error less the run's own error before the step, because the static
# phase error is held by its own row and the model's DC pump tables do not carry the transistors'
# charge injection. Both start lined up, so the transistors' drift after the alignment still
# counts against them.
paste step.trajectory model.trajectory | awk -v s="$step_ps" -v tb="$check_before" -v mb="$model_before" '
    NF != 2 { bad = 1 }
    { d = ($1 - tb) - ($2 - mb); d = d < 0 ? -d : d; if (d > worst) { worst = d; at = NR - 1 } }
    END {
        if (bad || NR == 0) exit 1
        print "model_error_pct = " 100 * worst / s
        print "model_error_cycle = " at
    }' || fail "the model and transistor trajectories do not pair up"
