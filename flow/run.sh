#!/bin/sh
# Stock ORFS flow on rtl/ into build/flow, then its KLayout DRC and the timing at each corner
set -e

root=$(pwd)
[ -f "$root/flow/config.mk" ] || { echo "error: run from the project's root" >&2; exit 1; }
[ -n "$FLOW_HOME" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "error: FLOW_HOME does not hold ORFS" >&2; exit 1; }
for tool in openroad yosys klayout; do
    command -v "$tool" > /dev/null || { echo "error: $tool is not on PATH" >&2; exit 1; }
done

export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
work="$root/build/flow"
results="$work/results/ihp-sg13g2/pll_logic/base"
lib="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
rm -rf "$work"
mkdir -p "$work"

stop() {
    tail -n 30 "$1" >&2
    echo "error: $2 stopped (see $1)" >&2
    exit 1
}

# Two threads at most, to keep the bench within the CI's CPU budget.
make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
    PROJECT_ROOT="$root" WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1 ||
    stop "$work/flow.log" "the flow"

# The global density rules are left out, because fill is placed on the chip, not in this block.
klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$work/drc.lyrdb" -rd densityRules=false \
    -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" > "$work/drc.log" 2>&1 ||
    stop "$work/drc.log" "KLayout DRC"

# one corner loaded at a time
for corner in slow:sg13g2_stdcell_slow_1p08V_125C fast:sg13g2_stdcell_fast_1p32V_m40C; do
    name=${corner%%:*}
    RESULTS="$results" CORNER_LIB="$lib/${corner#*:}.lib" LOGIC_SDC="$root/flow/constraint.sdc" \
        openroad -no_init -no_splash -threads 2 -exit "$root/flow/timing.tcl" > "$work/timing_$name.log" 2>&1 ||
        stop "$work/timing_$name.log" "timing at $name"
done
