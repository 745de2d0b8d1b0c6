# Band search of the oscillator loaded by its divider, in one run (sourced after lib.sh)

# Binary search at vtune_i $2 and vtune_p $3 for the band nearest $4 Hz, as the logic does (a set
# band bit lowers the frequency). Deck $1 starts in band 3 and stops after every level to move the
# band, so the search is one run: 15 ns for the start, then 4 ns a level. Sets search_band, the
# nearer of the two bands around the target, and search_freq, its frequency from pllmeas. The
# bench stops when the pllmeas readings would have led the search to other bands than the deck's.
band_search() {
    deck=$1
    search_vi=$2
    search_vp=$3
    search_target=$4
    first=15e-9
    step=4e-9
    set -- $(bits 3 3)
    cat > "$deck.sp" <<EOF
* oscillator band search
$(loaded_oscillator)
vvi vi 0 $search_vi
vvp vp 0 $search_vp

* band bits, ramped in 0.1 ns from the last band to the next while the run is stopped
vramp ramp_at 0 0
vband0_from band0_from 0 {$1*vdd}
vband0_to band0_to 0 {$1*vdd}
vband1_from band1_from 0 {$2*vdd}
vband1_to band1_to 0 {$2*vdd}
vband2_from band2_from 0 {$3*vdd}
vband2_to band2_to 0 {$3*vdd}
bband0 band0 0 v = v(band0_from) + (v(band0_to) - v(band0_from)) * min(max((time - v(ramp_at)) / 1e-10, 0), 1)
bband1 band1 0 v = v(band1_from) + (v(band1_to) - v(band1_from)) * min(max((time - v(ramp_at)) / 1e-10, 0), 1)
bband2 band2 0 v = v(band2_from) + (v(band2_to) - v(band2_from)) * min(max((time - v(ramp_at)) / 1e-10, 0), 1)

.ic v(tankp)={vdd/2+0.01} v(tankn)={vdd/2-0.01} v(xqdiv.mp)={vdd} v(xqdiv.mn)={vdd-0.4}
+ v(xqdiv.sp)={vdd} v(xqdiv.sn)={vdd-0.4}
.options method=trap rshunt=1e10
.tran 2.5p $(calc "$first + 4 * $step + 1e-9") 0 2.75p
.control
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]
let target = $search_target
let low = 0
let high = 7
let f_low = 0
let f_high = 0
let band = 3
let level_end = $first
echo "# band from to freq_hz" > $deck.levels
stop when time > $first
run
let searching = 1
while searching eq 1
  * rising zero crossings of the tank over the last 2.5 ns
  let points = length(time)
  let wave = v(tankp) - v(tankn)
  let t0 = time[0,points-2]
  let t1 = time[1,points-1]
  let w0 = wave[0,points-2]
  let w1 = wave[1,points-1]
  let window_from = level_end - 2.5e-9
  let up = (w0 lt 0) * (w1 ge 0) * (t0 ge window_from) * (t1 le level_end)
  let crossing = t0 - up * w0 * (t1 - t0) / ((w1 - w0) * up + 1 - up)
  let count = mean(up) * length(up)
  let freq = (count - 1) / (vecmax(crossing * up) - vecmin(crossing * up + 1 - up))
  echo "level \$&band \$&window_from \$&level_end \$&freq" >> $deck.levels

  * narrow the bracket, then measure an end band that the bisection did not reach
  if high - low gt 1
    if freq gt target
      let low = band
      let f_low = freq
    else
      let high = band
      let f_high = freq
    end
  else
    if band eq low
      let f_low = freq
    else
      let f_high = freq
    end
  end
  let next_band = -1
  if high - low gt 1
    let next_band = floor((low + high) / 2)
  else
    if f_low eq 0
      let next_band = low
    end
    if f_high eq 0
      let next_band = high
    end
  end
  if next_band lt 0
    let searching = 0
  else
    let now = time[points-1]
    let value = supply * (band - 2 * floor(band / 2))
    alter vband0_from dc = \$&value
    let value = supply * (next_band - 2 * floor(next_band / 2))
    alter vband0_to dc = \$&value
    let value = supply * (floor(band / 2) - 2 * floor(band / 4))
    alter vband1_from dc = \$&value
    let value = supply * (floor(next_band / 2) - 2 * floor(next_band / 4))
    alter vband1_to dc = \$&value
    let value = supply * floor(band / 4)
    alter vband2_from dc = \$&value
    let value = supply * floor(next_band / 4)
    alter vband2_to dc = \$&value
    alter vramp dc = \$&now
    let band = next_band
    let level_end = now + $step
    delete all
    stop when time > \$&level_end
    resume
  end
end
wrdata $deck.txt v(tankp) v(tankn)
.endc
.end
EOF
    run_deck "$deck"

    # the same search again on pllmeas readings of the written levels
    : > "$deck.freq"
    while read -r word band from to deck_freq; do
        [ "$word" = level ] || continue
        freq=$("$meas" freq "$deck.txt" "v(tankp):v(tankn)" --from "$from" --to "$to" | sed -n 's/^freq_hz = //p')
        [ -n "$freq" ] || fail "no frequency for band $band in $deck.txt"
        echo "$band $freq" >> "$deck.freq"
    done < "$deck.levels"
    result=$(awk -v t="$search_target" '
        function abs(x) { return x < 0 ? -x : x }
        BEGIN { low = 0; high = 7; next_band = 3 }
        {
            if ($1 != next_band) { bad = 1; exit }
            f[$1] = $2
            if (high - low > 1) { if ($2 > t) low = $1; else high = $1 }
            if (high - low > 1) next_band = int((low + high) / 2)
            else if (!(low in f)) next_band = low
            else if (!(high in f)) next_band = high
            else next_band = -1
        }
        END {
            if (bad || next_band >= 0 || !(low in f) || !(high in f)) exit 1
            band = (abs(f[high] - t) < abs(f[low] - t)) ? high : low
            print band, f[band]
        }' "$deck.freq") || fail "the band search of $deck.sp and pllmeas disagree (see $deck.levels and $deck.freq)"
    set -- $result
    search_band=$1
    search_freq=$2
}
