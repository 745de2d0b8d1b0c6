#!/bin/sh
# Runs each block's shortest bench at every crossing, then crossings/table.sh.
# sh crossings/run.sh [BLOCK ...], two runs at a time unless CROSSING_JOBS says otherwise.
# CROSSING_CORNERS narrows the crossings, and CROSSING_JUDGE=1 reads the figures of the last
# runs again without simulating.
set -u
blocks=${*:-$(sh crossings/case.sh --list)}
corners=${CROSSING_CORNERS:-$(sh crossings/table.sh --corners)}
jobs=${CROSSING_JOBS:-2}
judge=${CROSSING_JUDGE:+--judge}

[ -x build/bin/pllmeas ] || { echo "error: build/bin/pllmeas is not built (make tools)" >&2; exit 1; }
mkdir -p build/crossings/decks

# narrowed sweep: narrow BENCH FIRST_POINT POINTS
narrow() {
    deck=build/crossings/decks/$1.sp
    sed "s/^\( *foreach f\) $2 .*/\1 $3/" "benches/$1.sp" > "$deck"
    grep -q "^ *foreach f $3\$" "$deck" || { echo "error: no sweep starting at $2 in benches/$1.sp" >&2; exit 1; }
}
narrow blocks_tspc16 0.25e9 "3.6e9 3.9e9 4.3e9"

signoff validate crossings/akaquadclock.toml > /dev/null || exit 1

status=0
for block in $blocks; do
    for corner in $corners; do
        echo "$block $corner${judge:+ $judge}"
    done
done | xargs -L 1 -P "$jobs" sh crossings/case.sh || status=1

sh crossings/table.sh || status=1
exit $status
