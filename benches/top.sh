#!/bin/sh
# Supply power of the locked transistor PLL, four phases into 100 fF each
set -u
. benches/lib.sh
. benches/preset.sh
. benches/toplevel.sh
enter_run_folder

period=$(calc "1 / $SIGNOFF_FREF")
probes="v(xpll.refo) v(xpll.fb) i(vdd)"

choose_preset
echo "preset_band = $preset_band"
echo "preset_vtune_i = $preset_vi"

# open-loop run for the feedback edge times
opening=$(calc "12 * $period")
write_top open 0 1 "$opening" "$probes"
run_deck open
"$meas" edges open.txt "v(xpll.fb)" --from "$(calc "6 * $period")" > open.fb || fail "no feedback edges in the open-loop run"
"$meas" edges open.txt "v(xpll.refo)" --from "$(calc "6 * $period")" > open.ref || fail "no reference edges in the open-loop run"

# aligned reference, loop closed, power over the last eight reference cycles
fb_edge=$(sed -n 's/^edge = //p' open.fb | sed -n 2p)
ref_edge=$(sed -n 's/^edge = //p' open.ref | sed -n 1p)
[ -n "$fb_edge" ] && [ -n "$ref_edge" ] || fail "too few edges in the open-loop run"
delay=$(calc "$fb_edge - $ref_edge")
delay=$(calc "$delay - $period * int($delay / $period)")
delay=$(calc "($delay < 0) ? $delay + $period : $delay")
enable=$(calc "$fb_edge - 0.5 * $period")
stop=$(calc "$enable + 24 * $period")
write_top locked "$delay" "$enable" "$stop" "$probes"
run_deck locked
"$meas" mean locked.txt "i(vdd)" --from "$(calc "$stop - 8 * $period")" --to "$stop" > locked.mean || fail "no supply current"
current=$(figure mean locked.mean)
echo "supply_ma = $(calc "-1000 * $current")"
echo "power_mw = $(calc "-1000 * $current * $SIGNOFF_VDD")"
"$meas" lock locked.txt "v(xpll.refo)" "v(xpll.fb)" --from "$enable" --window-ps 20 --last 8 > locked.lock || fail "lock measurement failed"
echo "locked_at_power = $(figure locked locked.lock)"

# area estimate from the netlist, with the coil's footprint added because it is not drawn
coil_um2=40000
"$meas" area "$SIGNOFF_NETLIST" "$root/circuits/akaquadclock.sp" --top akaquadclock > area.txt || fail "area estimate failed"
blocks=$(figure area_um2 area.txt)
echo "area_blocks_um2 = $blocks"
echo "area_coil_um2 = $coil_um2"
echo "area_um2 = $(calc "$blocks + $coil_um2")"
