#!/bin/sh
# Collects build/crossings/*/*.result into build/crossings/table.md, and into the results of
# doc/crossings.md once every block has run at every crossing on one clean commit.
# sh crossings/table.sh --corners prints the crossings of crossings/akaquadclock.toml.
set -u
config=crossings/akaquadclock.toml
table=build/crossings/table.md
doc=doc/crossings.md

corners=$(awk '/^\[\[/ { corner = ($0 == "[[corner]]") } corner && $1 == "name" { gsub(/"/, "", $3); print $3 }' "$config" | tr '\n' ' ')
if [ "${1:-}" = --corners ]; then
    echo "$corners"
    exit 0
fi
blocks=$(sh crossings/case.sh --list)

# table of the cases found, in order
missing=""
: > build/crossings/results.tsv
for block in $blocks; do
    for corner in $corners; do
        file=build/crossings/$block/$corner.result
        if [ -f "$file" ]; then
            cat "$file" >> build/crossings/results.tsv
        else
            missing="$missing $block/$corner"
        fi
    done
done
{
    echo "| Block | Bench | Crossing | Figures | Works | CPU s |"
    echo "|---|---|---|---|---|---|"
    awk -F '\t' '{ printf "| %s | %s | %s | %s | %s | %s |\n", $1, $2, $3, $4, $5, $6 }' build/crossings/results.tsv
} > "$table"
cat "$table"
awk -F '\t' '{ cpu += $6 } END { printf "total CPU %.0f s in %d runs\n", cpu, NR }' build/crossings/results.tsv

# one clean commit behind every case
status=0
if [ -n "$missing" ]; then
    echo "error: no result for$missing" >&2
    status=1
fi
commits=$(awk -F '\t' '{ print ($7 == "" ? "unknown" : $7) }' build/crossings/results.tsv | sort -u | tr '\n' ' ' | sed 's/ $//')
case $commits in
    "" | *" "* | *dirty* | *unknown*)
        echo "error: the runs come from commits '$commits', not from one clean commit" >&2
        status=1 ;;
esac

# a run that did not work or did not finish fails the target
if grep -qE '	(no|error)	' build/crossings/results.tsv; then
    echo "error: a block does not work or its bench did not finish at a crossing" >&2
    status=1
fi

# results of the document, written whenever the set is whole and from one commit
if [ -z "$missing" ] && [ "$(echo "$commits" | wc -w)" -eq 1 ] && [ "${commits%-dirty}" = "$commits" ] && [ "$commits" != unknown ]; then
    results=build/crossings/results.md
    {
        echo "## Results"
        echo
        echo "Every row below was run by \`make crossings\` on commit $commits, on the schematic"
        echo "with estimated wire loads and the extracted divider in every testbench that holds it."
        echo "The run folders are under \`build/crossings/\`."
        echo
        cat "$table"
        echo
        awk -F '\t' '{ cpu[$1] += $6; total += $6; if (!($1 in cpu0)) { order[++n] = $1; cpu0[$1] = 1 } }
            END {
                printf "The %d runs took %.0f CPU seconds with the stock ngspice 45. By block:", NR, total
                for (i = 1; i <= n; i++) printf "%s %s %.0f s", (i > 1 ? "," : ""), order[i], cpu[order[i]]
                print "."
            }' build/crossings/results.tsv | fold -s -w 100 | sed 's/ $//'
        echo
    } > "$results"
    awk -v results="$results" '
        /^## / { skip = 0 }
        /^## Results$/ { while ((getline line < results) > 0) print line; skip = 1; next }
        !skip' "$doc" > "$doc.new" && mv "$doc.new" "$doc"
    grep -q "on commit $commits," "$doc" || { echo "error: $doc has no Results section to write" >&2; status=1; }
fi
exit $status
