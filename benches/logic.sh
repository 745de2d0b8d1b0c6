#!/bin/sh
# Logic bench: the Verilated logic closed around the loop model, then the Icarus reset test
. benches/lib.sh

model="$root/build/bin/pllmodel"
[ -x "$model" ] || fail "$model is not built (make tools)"
cases="$root/tests/cases"
for corner in tt ss ff; do
    [ -f "$cases/model_$corner.params" ] || fail "no $cases/model_$corner.params (make model-params)"
done
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

# Every case checks itself and prints NAME_pass; failures counts every missed check.
tt="$cases/model_tt.params"
ss="$cases/model_ss.params"
ff="$cases/model_ff.params"
# At 225 MHz every band of the tt tables comes within 0.2% of 32 fref, so the band that cannot
# hold is sought at the top of the reference range.
"$model" logic-bench \
    "lock:$tt:fref=220e6" "lock:$tt:fref=230e6" \
    "lock:$ss:fref=220e6" "lock:$ss:fref=230e6" \
    "lock:$ff:fref=220e6" "lock:$ff:fref=230e6" \
    "unreachable:$tt" "no_fb4:$tt" "band_off:$tt" "band_forced:$tt" "band_unholdable:$tt:fref=230e6" "relock:$tt" \
    "hold:$ff" "hold:$ss" "registers:$tt" "reset_mid_cal:$tt" \
    > "$work/logic_bench.txt" 2> "$work/logic_bench.log" ||
    fail "pllmodel logic-bench failed (see $work/logic_bench.log)"
grep ' = ' "$work/logic_bench.txt"
grep '^# ' "$work/logic_bench.txt" >&2

[ -f "$root/benches/logic_reset.sh" ] || fail "no benches/logic_reset.sh"
sh "$root/benches/logic_reset.sh" > "$work/logic_reset.txt" 2> "$work/logic_reset.log" ||
    fail "the reset test failed (see $work/logic_reset.log)"
unknowns=$(figure reset_unknowns "$work/logic_reset.txt")
echo "reset_unknowns = $unknowns"
