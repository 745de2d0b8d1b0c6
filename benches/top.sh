#!/bin/sh
# Supply power of the locked transistor PLL, four phases into 100 fF each
set -u
. benches/lib.sh
. benches/preset.sh
. benches/toplevel.sh
enter_run_folder

probes="v(xpll.refo) v(xpll.fb) i(vdd)"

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
"$meas" lock locked.txt "v(xpll.refo)" "v(xpll.fb)" --from "$enable" --window-ps 20 --last "$window" > locked.lock || fail "lock measurement failed"
echo "slips_at_power = $(figure slips locked.lock)"
echo "phase_error_at_power_ps = $(figure final_error_ps locked.lock)"

# area estimate from the netlist, with the coil's footprint added because it is not drawn
coil_um2=40000
"$meas" area "$SIGNOFF_NETLIST" "$root/circuits/akaquadclock.sp" --top akaquadclock > area.txt || fail "area estimate failed"
blocks=$(figure area_um2 area.txt)
echo "area_blocks_um2 = $blocks"
echo "area_coil_um2 = $coil_um2"
echo "area_um2 = $(calc "$blocks + $coil_um2")"
