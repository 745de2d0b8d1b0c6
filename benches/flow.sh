#!/bin/sh
# Flow bench: the logic through the stock ORFS flow, then its DRC counts and the routed slacks
. benches/lib.sh

sh "$root/flow/run.sh" || fail "flow/run.sh failed"
work="$root/build/flow"
reports="$work/reports/ihp-sg13g2/pll_logic/base"
logs="$work/logs/ihp-sg13g2/pll_logic/base"

# DRC: the router's markers, the antenna check after routing and KLayout's markers
[ -f "$reports/5_route_drc.rpt" ] || fail "no $reports/5_route_drc.rpt"
route=$(grep -c '^ *violation type' "$reports/5_route_drc.rpt") || true
antenna=$(sed -n 's/.*ANT-0002\] Found \([0-9]*\) net violations.*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$antenna" ] || fail "no antenna count in $logs/5_2_route.log"
[ -f "$work/drc.lyrdb" ] || fail "no $work/drc.lyrdb"
grep -q '^Number of DRC errors: [0-9]' "$work/drc.log" || fail "KLayout DRC gave no count (see $work/drc.log)"
klayout=$(grep -c '<item>' "$work/drc.lyrdb") || true
echo "# route DRC $route, antenna $antenna, KLayout $klayout" >&2

# worst of setup and hold at each corner, every figure read before any is printed
worst() {
    setup=$(figure setup_slack_ns "$work/timing_$1.log") || exit 1
    hold=$(figure hold_slack_ns "$work/timing_$1.log") || exit 1
    echo "# $1 setup $setup ns, hold $hold ns" >&2
    calc "$setup < $hold ? $setup : $hold"
}
slow=$(worst slow) || exit 1
fast=$(worst fast) || exit 1

echo "violations = $((route + antenna + klayout))"
echo "slack_slow_ns = $slow"
echo "slack_fast_ns = $fast"
