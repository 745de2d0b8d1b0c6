# Shared part of the vco and vco_hold post scripts, sourced from the project's root

meas=$(pwd)/build/bin/pllmeas
dir=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
fref=${SIGNOFF_FREF:?}
stairs=$dir/vco_stairs.txt
window=2e-9
script=$(basename "$0" .sh)

fail() {
    echo "$script: $*" >&2
    exit 1
}

[ -x "$meas" ] || fail "$meas is not built (make tools)"
[ -s "$stairs" ] || fail "no stair list in $stairs"
cd "$dir"

vmid=$(awk -v vdd="$vdd" 'BEGIN { printf "%.6g", vdd / 2 }')
target=$(awk -v fref="$fref" 'BEGIN { printf "%.9g", 32 * fref }')

# Writes vco_points.txt, one row a stair with its settled frequency and swing.
measure_stairs() {
    # stair windows and swings
    # Each waveform is read once. Every stair gets its own short copy of the waveform with its
    # three windows and 0.1 ns to spare on either side, so pllmeas does not parse the whole run
    # per stair, and its swing is taken over the last window.
    rm -f vco_stair_*.txt
    awk '!/^#/' "$stairs" > vco_stair_rows.txt
    : > vco_swings.txt
    for file in $(awk '{ print $1 }' vco_stair_rows.txt | sort -u); do
        [ -s "$file" ] || fail "no waveform $file"
        awk -v file="$file" -v window=$window -v margin=0.1e-9 '
            FNR == NR {
                if ($1 == file) {
                    count++
                    row[count] = FNR
                    end[count] = $7 + 0
                    if (count > 1 && end[count] <= end[count - 1] + 3 * window + 2 * margin) bad = 1
                }
                next
            }
            FNR == 1 {
                if (bad) exit 1
                header = $0
                k = 1
                next
            }
            {
                while (k <= count && $1 > end[k] + margin) k++
                if (k > count) exit
                if ($1 < end[k] - 3 * window - margin) next
                out = "vco_stair_" row[k] ".txt"
                if (out != open) {
                    if (open != "") close(open)
                    open = out
                    print header > out
                }
                print > out
                if ($1 >= end[k] - window && $1 <= end[k]) {
                    d = $2 - $3
                    if (n[k]++ == 0 || d > hi[k]) hi[k] = d
                    if (n[k] == 1 || d < lo[k]) lo[k] = d
                }
            }
            END {
                if (bad) exit 1
                for (k = 1; k <= count; k++) print row[k], hi[k] - lo[k]
            }' vco_stair_rows.txt "$file" >> vco_swings.txt || fail "the stairs of $file overlap or are out of order"
    done

    # settled frequency of every stair
    # The stair list has one row a stair: file, temperature, band, vtune_i, vtune_p, supply and
    # the stair's end time. A stair that does not settle fails the bench.
    row=0
    while read -r file temp band vti vtp supply end; do
        row=$((row + 1))
        part=vco_stair_$row.txt
        [ -s "$part" ] || fail "no waveform for the stair ending at $end s in $file"
        freq=$("$meas" stair "$part" 'v(outp):v(outn)' --to "$end" --window $window | sed -n 's/^freq_hz = //p')
        [ -n "$freq" ] || fail "no frequency for the stair ending at $end s in $file"
        swing=$(awk -v row=$row '$1 == row { print $2 }' vco_swings.txt)
        [ -n "$swing" ] || fail "no swing for the stair ending at $end s in $file"
        echo "$file $temp $band $vti $vtp $supply $end $freq $swing"
    done < vco_stair_rows.txt > vco_points.txt
    [ -s vco_points.txt ] || fail "no stair was measured"
    [ "$(wc -l < vco_points.txt)" -eq "$(awk '!/^#/' "$stairs" | wc -l)" ] || fail "a stair was not measured"
}

# tables at the nominal vtune_p and supply
# Columns of vco_points.txt: file temp band vtune_i vtune_p vdd end freq swing.
table() {
    echo "# band vtune_i freq_hz"
    awk -v files="$1" -v temp="$2" -v vmid="$vmid" -v vdd="$vdd" '
        function near(a, b) { return (a - b) < 1e-6 && (b - a) < 1e-6 }
        index(" " files " ", " " $1 " ") && (temp == "" || near($2, temp)) && near($5, vmid) && near($6, vdd) {
            print $3, $4, $8
        }' vco_points.txt
}

# band figures at the corner
# Writes vco_table.txt and vco_bands.txt and sets step to the band step at 32 fref.
corner_bands() {
    table "vco_run1.txt vco_run2.txt" "" > vco_table.txt
    "$meas" bands vco_table.txt > vco_bands.txt || fail "pllmeas bands failed on vco_table.txt"

    # band step at 32 fref
    # pllmeas takes the step of the two bands whose middles hold 32 fref. Beyond the middle of
    # an end band the search ends on that band, so while its tuning still reaches 32 fref the
    # step to its one neighbour is taken there.
    pair=$(awk -v target="$target" '
        !/^#/ {
            if (!($1 in low) || $3 < low[$1]) low[$1] = $3
            if (!($1 in high) || $3 > high[$1]) high[$1] = $3
        }
        END {
            for (b in low) { count++; band[count] = b; middle[count] = 0.5 * (low[b] + high[b]) }
            for (i = 2; i <= count; i++)
                for (j = i; j > 1 && middle[j] < middle[j - 1]; j--) {
                    t = middle[j]; middle[j] = middle[j - 1]; middle[j - 1] = t
                    t = band[j]; band[j] = band[j - 1]; band[j - 1] = t
                }
            if (count < 2) exit
            if (target >= middle[1] && target <= middle[count]) print "all"
            else if (target < middle[1] && target >= low[band[1]]) print band[1], band[2]
            else if (target > middle[count] && target <= high[band[count]]) print band[count - 1], band[count]
        }' vco_table.txt)
    case $pair in
    all)
        step=$("$meas" bands vco_table.txt --target "$target" | sed -n 's/^band_step_pct = //p') ;;
    "")
        fail "32 fref ($target Hz) lies outside the tuning of the bands in vco_table.txt" ;;
    *)
        awk -v pair=" $pair " '!/^#/ && index(pair, " " $1 " ")' vco_table.txt > vco_pair.txt
        step=$("$meas" bands vco_pair.txt | awk -v target="$target" '
            { value[$1] = $3 }
            END { if ("step_pct" in value) printf "%.9g", value["step_pct"] * 0.5e9 * (value["fmin_ghz"] + value["fmax_ghz"]) / target }') ;;
    esac
    [ -n "$step" ] || fail "no band step at 32 fref from vco_table.txt"
    echo "band_step_pct = $step" >> vco_bands.txt
}

least_swing() {
    sort -g -k9 vco_points.txt | head -1 | awk '{ printf "swing_min_vpp = %.6g\n", $9 }'
}
