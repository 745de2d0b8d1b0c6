#!/bin/sh
# Supply power of the locked transistor PLL, four phases into 100 fF each
set -u
. benches/lib.sh
. benches/preset.sh
. benches/toplevel.sh
enter_run_folder

# A copy of the top level with a 0 V source in the supply pin of every block gives the power
# breakdown. The sources only measure; the copy is the same circuit.
awk '/^x/ { for (i = 2; i <= NF; i++) if ($i == "vdd") { $i = "vdd_" $1; found = 1 } }
     { print }
     found { print "vsupply_" $1 " vdd vdd_" $1 " 0"; found = 0 }' \
    "$root/circuits/akaquadclock.sp" > supplies.sp
top_netlist=$PWD/supplies.sp
blocks=$(awk '/^vsupply_/ { sub(/^vsupply_/, "", $1); print $1 }' supplies.sp)
[ -n "$blocks" ] || fail "no block supplies in the top level"

probes="v(xpll.refo) v(xpll.fb) i(vdd)"
for block in $blocks; do
    probes="$probes i(v.xpll.vsupply_$block)"
done

choose_preset
echo "preset_band = $preset_band"
echo "preset_vtune_i = $preset_vi"

# one run, aligned after 3.2 open cycles
# The pump sources stay biased while the loop is open, so the window starts two cycles after
# cp_en. The supply current repeats every four reference cycles in lock (fb4 runs at fref/4), so
# the window is four cycles long.
settle=2
window=4
write_locked locked 3.2 "$((settle + window))" "$probes"
run_deck locked
from=$(calc "$stop - $window * $period")
"$meas" mean locked.txt "i(vdd)" --from "$from" --to "$stop" > locked.mean || fail "no supply current"
current=$(figure mean locked.mean)
echo "supply_ma = $(calc "-1000 * $current")"
echo "power_mw = $(calc "-1000 * $current * $SIGNOFF_VDD")"
for block in $blocks; do
    "$meas" mean locked.txt "i(v.xpll.vsupply_$block)" --from "$from" --to "$stop" > "supply_$block.mean" ||
        fail "no supply current of $block"
    echo "power_${block#x}_mw = $(calc "1000 * $(figure mean "supply_$block.mean") * $SIGNOFF_VDD")"
done
half=$(calc "$SIGNOFF_VDD / 2")
"$meas" lock locked.txt "v(xpll.refo)" "v(xpll.fb)" --from "$enable" --window-ps 20 --last "$window" --level "$half" \
    > locked.lock || fail "lock measurement failed"
echo "slips_at_power = $(figure slips locked.lock)"
echo "phase_error_at_power_ps = $(figure final_error_ps locked.lock)"

# The power is read as in lock, so the loop must not slip inside the power window.
"$meas" lock locked.txt "v(xpll.refo)" "v(xpll.fb)" --from "$from" --to "$stop" --last "$window" --level "$half" \
    > power.lock || fail "lock measurement over the power window failed"
slips=$(figure slips power.lock)
echo "slips = $slips"
[ "$slips" = 0 ] || fail "the loop slipped $slips times in the power window"

# area estimate from the netlist, with the coil's footprint added because it is not drawn
coil_um2=40000
"$meas" area "$SIGNOFF_NETLIST" "$root/circuits/akaquadclock.sp" --top akaquadclock > area.txt || fail "area estimate failed"
blocks=$(figure area_um2 area.txt)
echo "area_blocks_um2 = $blocks"
echo "area_coil_um2 = $coil_um2"
echo "area_um2 = $(calc "$blocks + $coil_um2")"
