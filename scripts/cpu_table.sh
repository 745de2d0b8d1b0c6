#!/bin/sh
# CPU seconds of ngspice by bench from the ngspice.time files of a signoff run folder
# (sh scripts/cpu_table.sh build/signoff/akaquadclock). A fault's runs are listed under the fault.
set -u
out=${1:?usage: cpu_table.sh SIGNOFF_RUN_FOLDER}
[ -d "$out/spec" ] || { echo "error: no $out/spec" >&2; exit 1; }

find "$out/spec" "$out/faults" -name ngspice.time 2> /dev/null | sort | while read -r file; do
    relative=${file#"$out"/}
    case $relative in
        faults/*) bench=$(echo "$relative" | awk -F/ '{ print $2 " (" $5 ")" }') ;;
        *) bench=$(echo "$relative" | awk -F/ '{ print $2 }') ;;
    esac
    run=$(dirname "$relative")
    awk -v bench="$bench" -v run="$run" '
        NF == 3 && $1 ~ /^[0-9.]+$/ { printf "%s\t%s\t%.2f\n", bench, run, $1 + $2; next }
        /^Command (exited|terminated)/ { next }
        { printf "error: unparsed line in %s: %s\n", FILENAME, $0 > "/dev/stderr"; bad = 1 }
        END { exit bad }' "$file" || exit 1
done > "$out/cpu_runs.tsv" || { echo "error: could not read the ngspice times under $out" >&2; exit 1; }
[ -s "$out/cpu_runs.tsv" ] || { echo "error: no ngspice.time under $out" >&2; exit 1; }

name=$(basename "$out")
echo "CPU seconds of ngspice by bench, signoff run $name (from /usr/bin/time around each ngspice run):"
awk -F '\t' '
    { cpu[$1] += $3; simulations[$1]++; if (!(($1, $2) in seen)) { seen[$1, $2] = 1; runs[$1]++ } total += $3 }
    END {
        printf "| %-36s | %5s | %11s | %9s |\n", "Bench", "Runs", "Simulations", "CPU s"
        printf "|%s|%s|%s|%s|\n", "--------------------------------------", "-------", "-------------", "-----------"
        for (b in cpu) printf "| %-36s | %5d | %11d | %9.1f |\n", b, runs[b], simulations[b], cpu[b] | "sort"
        close("sort")
        printf "| %-36s | %5s | %11s | %9.1f |\n", "all ngspice runs", "", "", total
    }' "$out/cpu_runs.tsv"
