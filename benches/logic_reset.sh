#!/bin/sh
# Icarus reset test of the logic, prints reset_unknowns.

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic_reset}

fail() {
    echo "error: $*" >&2
    exit 1
}

command -v iverilog > /dev/null || fail "iverilog is not on PATH"
command -v vvp > /dev/null || fail "vvp is not on PATH"
mkdir -p "$work" || fail "cannot make $work"

iverilog -g2012 -o "$work/logic_reset.vvp" "$root/benches/logic_reset_tb.sv" "$root"/rtl/*.sv \
    > "$work/iverilog.log" 2>&1 || { cat "$work/iverilog.log" >&2; fail "iverilog failed"; }
cat "$work/iverilog.log" >&2

vvp -n "$work/logic_reset.vvp" > "$work/logic_reset.log" || fail "vvp failed (see $work/logic_reset.log)"

unknowns=$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$/\1/p' "$work/logic_reset.log")
checked=$(sed -n 's/^reset_bits_checked = \([0-9][0-9]*\)$/\1/p' "$work/logic_reset.log")
[ -n "$unknowns" ] && [ -n "$checked" ] || fail "no result in $work/logic_reset.log"

echo "reset_unknowns = $unknowns"
echo "reset_bits_checked = $checked"
