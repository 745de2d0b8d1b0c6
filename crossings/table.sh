#!/bin/sh
# Collects build/crossings/*/*.result into build/crossings/table.md
set -u
table=build/crossings/table.md
order="bias refbuf presc4 phasebuf tspc16 qdiv cml2cmos pfdcp vco"
corners="ss_cold ff_hot_low ss_passive_bcs ff_passive_wcs"

{
    echo "| Block | Bench | Crossing | Figures | Works | CPU s |"
    echo "|---|---|---|---|---|---|"
    for block in $order; do
        for corner in $corners; do
            file=build/crossings/$block/$corner.result
            [ -f "$file" ] && awk -F '\t' '{ printf "| %s | %s | %s | %s | %s | %s |\n", $1, $2, $3, $4, $5, $6 }' "$file"
        done
    done
} > "$table"
cat "$table"

awk -F '\t' '{ cpu += $6 } END { printf "total CPU %.0f s in %d runs\n", cpu, NR }' build/crossings/*/*.result

# a run that did not work or did not finish fails the target
! grep -qE '	(no|error)	' build/crossings/*/*.result
