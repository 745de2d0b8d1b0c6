# Noise records of the model parameter file (sourced after lib.sh, run inside the run folder)
#
# ngspice has no periodic noise analysis and its devices are silent in transient, so every record
# here is an estimate from simulated sensitivities and .noise at frozen points of the cycle. The
# reference is taken as clean and has no record.

# The records take 55 to 75 CPU seconds a corner with the stock ngspice 45 build, a third of it
# in the ISF run.

# offsets of every record, 10 kHz to 100 MHz at 5 points a decade
noise_grid="1e4 1.58489e4 2.51189e4 3.98107e4 6.30957e4 1e5 1.58489e5 2.51189e5 3.98107e5
6.30957e5 1e6 1.58489e6 2.51189e6 3.98107e6 6.30957e6 1e7 1.58489e7 2.51189e7 3.98107e7
6.30957e7 1e8"

# ISF run
# Each kick puts 10 fC (about 2% of the tank's charge swing) across the tank in 3 ps. Kicks are
# 3.618 periods apart, so their phases spread over the cycle whatever the band, and the phase
# has settled well inside that time (a 0.15 ns and a 0.3 ns guard agree to 0.02 ps). The sign
# alternates because a kick near a peak of the swing moves the amplitude, and the slow bias
# turns part of that into phase by the square of the charge: at ff, +10 and -10 fC differ by up
# to 2e11 rad/C near the peaks, a tenth of the largest value, which would bias the mean.
isf_kicks=24
isf_charge=10e-15
isf_width=3e-12
isf_first=1.8e-9
isf_guard=0.2e-9

# frozen points of the cycle for the device noise
noise_points=8

# Prints the noise deck's header with the bias block and consumer diodes.
noise_deck_head() {
    cat <<EOF
$1
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supplies, vdd is the input source of every .noise
vdd vdd 0 {vdd} ac 1

* bias, unused outputs into consumer diodes
xbias ib_vco ib_qdiv ib_cmli ib_cmlq ib_cp vdd 0 bias
EOF
    for output in $2; do
        echo "xd$output $output $output 0 0 sg13_lv_nmos w=4u l=0.5u ng=2"
    done
}

# Writes the power spectrum of the last noise run, $1 is the plot index and $2 the file.
noise_write() {
    cat <<EOF
setplot noise$1
let power = onoise_spectrum * onoise_spectrum
wrdata $2 power
EOF
}

# Phase noise of the free-running oscillator at the tank: noise_vco BAND VTUNE_I
noise_vco() {
    set -- $(bits "$1" 3) "$2"
    vcm=$(calc "$SIGNOFF_VDD / 2")
    period=$(calc "1 / (32 * $SIGNOFF_FREF)")
    spacing=$(calc "3.618 * $period")
    stop=$(calc "$isf_first + $isf_kicks * $spacing + 0.6e-9")

    # kicks, one differential charge each, alternating in sign
    kicks=$(awk -v n="$isf_kicks" -v t0="$isf_first" -v dt="$spacing" -v q="$isf_charge" \
        -v w="$isf_width" 'BEGIN {
        printf "pwl(0 0"
        for (k = 0; k < n; k++) {
            t = t0 + k * dt
            printf "\n+ %.6e 0 %.6e %.6e %.6e 0", t - w / 2, t, (k % 2 ? -2 : 2) * q / w, t + w / 2
        }
        printf ")"
    }')

    cat > noise_isf.sp <<EOF
* oscillator impulse sensitivity, loaded by its divider
$(loaded_oscillator)
vband0 band0 0 {$1*vdd}
vband1 band1 0 {$2*vdd}
vband2 band2 0 {$3*vdd}
vvi vi 0 $4
vvp vp 0 $vcm

* charge kicks from tankn into tankp
ikick tankn tankp $kicks

.ic v(tankp)={vdd/2+0.01} v(tankn)={vdd/2-0.01} v(xqdiv.mp)={vdd} v(xqdiv.mn)={vdd-0.4}
+ v(xqdiv.sp)={vdd} v(xqdiv.sn)={vdd-0.4}
.options method=trap rshunt=1e10
.control
set wr_singlescale
set wr_vecnames
tran 2.5p $stop 0 4p
wrdata noise_isf.txt v(tankp) v(tankn) v(xvco.ngp) v(xvco.ngn) v(xvco.gp) v(xvco.gn)
.endc
.end
EOF
    run_deck noise_isf

    # sensitivity of every kick
    "$meas" isf noise_isf.txt "v(tankp):v(tankn)" --first "$isf_first" --spacing "$spacing" \
        --kicks "$isf_kicks" --charge "$isf_charge" --guard "$isf_guard" --alternate > noise_isf.figures ||
        fail "no impulse sensitivity from noise_isf.txt"
    echo "isf_fit_residual_ps = $(figure fit_residual_ps noise_isf.figures)"

    # frozen points from the last whole cycle, after the last kick has settled
    {
        awk '$1 == "kick_phase" { phase = $3 } $1 == "kick_sensitivity" { sensitivity = $3 }
            $1 == "kick_charge" { print "kick", phase, sensitivity, $3 }
            $1 == "period_s" { print "period", $3 }' noise_isf.figures
        awk -v points="$noise_points" '
        NR == 1 { next }
        {
            rows++
            for (c = 1; c <= 7; c++) w[rows, c] = $c
            d = $2 - $3
            if (rows > 1 && last_d < 0 && d >= 0) tc[++nc] = last_t - last_d * ($1 - last_t) / (d - last_d)
            last_d = d
            last_t = $1
        }
        END {
            if (nc < 3) exit 2
            for (r = 1; w[r + 1, 1] < tc[nc - 1]; r++) ;
            period = tc[nc] - tc[nc - 1]
            for (m = 0; m < points; m++) {
                t = tc[nc - 1] + m * period / points
                while (w[r + 1, 1] < t) r++
                a = (t - w[r, 1]) / (w[r + 1, 1] - w[r, 1])
                printf "point %d", m
                for (c = 2; c <= 7; c++) printf " %.6f", w[r, c] + a * (w[r + 1, c] - w[r, c])
                printf "\n"
            }
        }' noise_isf.txt
    } > noise_isf.fit || fail "no frozen points from noise_isf.txt"
    tank_period=$(awk '$1 == "period" { print $2 }' noise_isf.fit)
    carrier=$(calc "1 / $tank_period")

    # device noise with the tank and the AC-coupled gates frozen at each point
    # The tank nodes are held by sources that take the short-circuit noise current. The gates are
    # set through 1 MH inductors, which fix their DC level and leave them free at every offset.
    # The coil sits behind 1 F blocking capacitors so the held tank carries no DC through it.
    {
        noise_deck_head "* oscillator noise at frozen points of the cycle" "ib_qdiv ib_cmli ib_cmlq ib_cp"
        cat <<EOF

* oscillator, tank and gates frozen
xvco tankp tankn vi vp band0 band1 band2 ib_vco vdd 0 vco
cblockp tankp coilp 1
cblockn tankn coiln 1
rcoilp coilp 0 1g
rcoiln coiln 0 1g
xcoil coilp coiln 0 coil
vband0 band0 0 {$1*vdd}
vband1 band1 0 {$2*vdd}
vband2 band2 0 {$3*vdd}
vvi vi 0 $4
vvp vp 0 $vcm
vtankp tankp 0 $vcm
vtankn tankn 0 $vcm
vngp setngp 0 0
lngp setngp xvco.ngp 1meg
vngn setngn 0 0
lngn setngn xvco.ngn 1meg
vgp setgp 0 0
lgp setgp xvco.gp 1meg
vgn setgn 0 0
lgn setgn xvco.gn 1meg

* differential short-circuit current, (ip - in) / 2 as a voltage
hp sensep 0 vtankp 0.5
hn sense sensep vtankn -0.5

.control
set wr_singlescale
EOF
        plot=1
        awk '$1 == "point" { print $2, $3, $4, $5, $6, $7, $8 }' noise_isf.fit |
        while read -r m vp vn ngp ngn gp gn; do
            cat <<EOF
alter @vtankp[dc] = $vp
alter @vtankn[dc] = $vn
alter @vngp[dc] = $ngp
alter @vngn[dc] = $ngn
alter @vgp[dc] = $gp
alter @vgn[dc] = $gn
noise v(sense) vdd dec 5 1e4 1e8
$(noise_write $plot noise_vco_low_$m.txt)
noise v(sense) vdd lin 2 $carrier $(calc "1.001 * $carrier")
$(noise_write $((plot + 2)) noise_vco_carrier_$m.txt)
EOF
            plot=$((plot + 4))
        done
        cat <<EOF
.endc
.end
EOF
    } > noise_vco.sp
    run_deck noise_vco
}

# Tank phase noise from the kicks and the frozen points, written as records to $1 (pllmeas
# phasenoise gives the cycle averages of sensitivity and noise current)
noise_vco_records() {
    {
        awk '$1 == "kick"' noise_isf.fit
        for m in $(seq 0 $((noise_points - 1))); do
            awk -v m="$m" 'NR == 1 { print "white", m, $2 }' "noise_vco_carrier_$m.txt"
            awk -v m="$m" '{ print "low", m, $1, $2 }' "noise_vco_low_$m.txt"
        done
    } > noise_vco.table
    "$meas" phasenoise noise_vco.table > noise_vco.figures || fail "no phase noise from noise_vco.table"
    echo "isf_harmonic_residual_pct = $(figure harmonic_residual_pct noise_vco.figures)"
    echo "isf_dc_share = $(figure dc_share noise_vco.figures)"
    echo "isf_even_share = $(figure even_share noise_vco.figures)"
    awk -v grid="$noise_grid" '
    $1 == "offset_hz" { offset = $3 }
    $1 == "phase_noise" { value[sprintf("%.4g", offset)] = $3 }
    END {
        count = split(grid, offsets, /[ \n]+/)
        for (n = 1; n <= count; n++) {
            key = sprintf("%.4g", offsets[n])
            if (!(key in value) || value[key] <= 0) exit 2
            printf "noise vco phase %s %.6e\n", offsets[n], value[key]
        }
    }' noise_vco.figures >> "$1" || fail "no phase noise on the offset grid in noise_vco.figures"
    for offset in 100khz:1e5 1mhz:1e6; do
        psd=$(awk -v o="${offset#*:}" '$1 == "noise" && $2 == "vco" && $4 + 0 == o + 0 { print $5 }' "$1" | tail -n 1)
        echo "vco_phase_noise_${offset%:*}_dbc = $(calc "10 * log($psd / 2) / log(10)")"
    done
}

# Pump output noise in lock, written as records to $1: noise_pumps FILE VTUNE_I IP_CODE RESET_S
# Both pumps are held on, as they are for the reset time of every locked cycle, with their outputs
# held where the loop settles. Off, the output only sees an off steering switch, so the density
# over a locked cycle is the on-state density times the on-time duty, reset time times fref.
noise_pumps() {
    file=$1
    vtune_i=$2
    duty=$(calc "$4 * $SIGNOFF_FREF")
    set -- $(bits "$3" 5)
    {
        noise_deck_head "* pump output noise, both sources on" "ib_vco ib_qdiv ib_cmli ib_cmlq"
        cat <<EOF

* pumps, both sources on, outputs held
$(code_sources $1 $2 $3 $4 $5)
vcalup cal_up 0 0
vcaldn cal_dn 0 0
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
vholdp vtune_p 0 {vdd/2}
vholdi vtune_i 0 $vtune_i
xcpp up upb dn dnb ip0 ip1 ip2 ip3 ip4 cal_up cal_dn vtune_p itrim ib_cp vdd 0 cpp
xcpi up upb dn dnb itrim vtune_i vdd 0 cpi

* output currents as voltages
hp sensep 0 vholdp 1
hi sensei 0 vholdi 1

.control
set wr_singlescale
noise v(sensep) vdd dec 5 1e4 1e8
$(noise_write 1 noise_cpp.txt)
noise v(sensei) vdd dec 5 1e4 1e8
$(noise_write 3 noise_cpi.txt)
.endc
.end
EOF
    } > noise_pumps.sp
    run_deck noise_pumps
    for pump in cpp cpi; do
        noise_records "noise_$pump.txt" "noise $pump current" "$duty" >> "$file" ||
            fail "no $pump noise on the offset grid"
    done
    echo "noise_pump_duty = $duty"
}

# Prints records PREFIX FREQ VALUE on the offset grid from a power spectrum, scaled by $3.
noise_records() {
    awk -v prefix="$2" -v scale="$3" -v grid="$noise_grid" '
    { value[sprintf("%.4g", $1)] = $2 }
    END {
        count = split(grid, offsets, /[ \n]+/)
        for (n = 1; n <= count; n++) {
            key = sprintf("%.4g", offsets[n])
            if (!(key in value) || value[key] <= 0) exit 2
            printf "%s %s %.6e\n", prefix, offsets[n], scale * value[key]
        }
    }' "$1"
}

# Filter voltage noise at vtune_p from its own resistors, written as records to $1
# The pumps are left off the node because their own noise has its records.
noise_filter() {
    {
        noise_deck_head "* loop filter noise at vtune_p" "ib_vco ib_qdiv ib_cmli ib_cmlq ib_cp"
        cat <<EOF

* filter alone, integral node free
vhold vi_hold 0 0
xfilter vtune_p vtune_i vi_hold vdd 0 cpfilter

.control
set wr_singlescale
noise v(vtune_p) vdd dec 5 1e4 1e8
$(noise_write 1 noise_filter.txt)
.endc
.end
EOF
    } > noise_filter.sp
    run_deck noise_filter
    noise_records noise_filter.txt "noise filter voltage" 1 >> "$1" || fail "no filter noise on the offset grid"
}

# Edge-time jitter
# The run of a chain writes every node, and each switching stage on the path of one edge is
# frozen at its own crossing: every node is held at its value at that instant and the stage's
# output is left free for .noise, so S(f) there comes from the devices on that output alone,
# shaped by its own conductance and capacitance. Over the transition time tau (swing over slew)
# the edge moves by the change of that noise, whose variance is integral S(f) 4 sin^2(pi f tau)
# df (i^2 tau / (2 C^2) for a white current i into a bare capacitance), over the slew squared.
# The stages add. Successive edges are independent, so a variance s^2 per edge at edge rate fe
# is a white density 2 s^2 / fe (single-sided, up to fe / 2).

# Writes deck $1.sp from body $1_body.sp with a transient of $2 seconds and the initial
# condition line $3, then runs it. Only node voltages are saved, found by an operating point first.
edge_run() {
    {
        echo "* $1 nodes"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        cat "$1_body.sp"
        cat <<EOF
.options rshunt=1e10
.control
op
wrnodev $1.nodes
.endc
.end
EOF
    } > "$1_nodes.sp"
    run_deck "$1_nodes"
    {
        echo "* $1 edges, every node written"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        cat "$1_body.sp"
        echo "$3"
        sed -n 's/^\.ic \(v([^)]*)\) = .*/.save \1/p' "$1.nodes"
        cat <<EOF
.options method=trap rshunt=1e10
.control
set wr_singlescale
set wr_vecnames
tran 2p $2 0 4p
wrdata $1.txt all
.endc
.end
EOF
    } > "$1.sp"
    run_deck "$1"
}

# Appends the stages of one edge of run $1 to $1_$2.events:
# edge_events NAME TAG CHAIN DIRECTION BEFORE GAP
# The chain lists the stage outputs from source to end (p:n for a differential pair). The end
# takes its last crossing in DIRECTION (rise or fall) before BEFORE, and each stage upstream its
# last crossing before the one downstream, if within GAP of it. A stage marked ? may be missing,
# as the internal node of a TSPC stage is when its output falls.
edge_events() {
    awk -v chain="$3" -v direction="$4" -v before="$5" -v gap="$6" -v level="$(calc "$SIGNOFF_VDD / 2")" '
    function value(item, row,    parts) {
        sub(/^\?/, "", item)
        if (split(item, parts, ":") == 2) return v[row, column[parts[1]]] - v[row, column[parts[2]]]
        return v[row, column[item]] - level
    }
    NR == 1 {
        for (c = 1; c <= NF; c++) column[$c] = c
        count = split(chain, items, " ")
        wanted[1] = 1
        for (i = 1; i <= count; i++) {
            name = items[i]
            sub(/^\?/, "", name)
            n = split(name, parts, ":")
            for (j = 1; j <= n; j++) {
                if (!(parts[j] in column)) { print "no node " parts[j] > "/dev/stderr"; exit 2 }
                wanted[column[parts[j]]] = 1
            }
        }
        next
    }
    { rows++; for (c in wanted) v[rows, c] = $c }
    END {
        if (rows < 10) exit 2
        limit = before
        for (i = count; i >= 1; i--) {
            found = 0
            for (r = rows - 1; r >= 1; r--) {
                if (v[r + 1, 1] > limit) continue
                a = value(items[i], r)
                b = value(items[i], r + 1)
                if ((a < 0 && b >= 0 && (i < count || direction == "rise")) ||
                    (a >= 0 && b < 0 && (i < count || direction == "fall"))) { found = 1; break }
            }
            if (!found || (i < count && limit - v[r, 1] > gap)) {
                if (items[i] !~ /^\?/) { print "no crossing of " items[i] > "/dev/stderr"; exit 3 }
                continue
            }
            t = v[r, 1] + (v[r + 1, 1] - v[r, 1]) * a / (a - b)
            slew = (b - a) / (v[r + 1, 1] - v[r, 1])
            low = 1e9
            high = -1e9
            for (s = 1; s <= rows; s++) {
                if (v[s, 1] < t - gap || v[s, 1] > t + gap) continue
                x = value(items[i], s)
                if (x < low) low = x
                if (x > high) high = x
            }
            name = items[i]
            sub(/^\?/, "", name)
            printf "%s %.9e %.6e %.6e\n", name, t, slew < 0 ? -slew : slew, high - low
            limit = t
        }
    }' "$1.txt" >> "$1_$2.events" || fail "no edge of the chain $3 in $1.txt"
}

# Freezes every stage of $1_$2.events, runs .noise on each and prints the summed variance per edge.
edge_noise() {
    events=$1_$2.events

    # nodes that a source holds stay as they are
    awk 'tolower($1) ~ /^v/ { print $2; print $3 }' "$1_body.sp" | sort -u > "$1.held"
    sed -n 's/^\.ic v(\([^)]*\)) = .*/\1/p' "$1.nodes" | grep -v -x -F -f "$1.held" > "$1.free" ||
        fail "no free nodes in $1.nodes"

    # node values at each crossing
    awk -v free="$1.free" -v events="$events" '
    BEGIN {
        while ((getline line < free) > 0) names[++nodes] = line
        while ((getline line < events) > 0) { split(line, f, " "); times[++count] = f[2] }
    }
    NR == 1 {
        for (c = 1; c <= NF; c++) column[$c] = c
        for (n = 1; n <= nodes; n++) if (!(names[n] in column)) { print "no column " names[n] > "/dev/stderr"; exit 2 }
        next
    }
    {
        for (e = 1; e <= count; e++) if (!(e in done) && have && $1 >= times[e] && last_t < times[e]) {
            a = (times[e] - last_t) / ($1 - last_t)
            for (n = 1; n <= nodes; n++) {
                c = column[names[n]]
                printf "%d %d %.7g\n", e, n, last[c] + a * ($c - last[c])
            }
            done[e] = 1
        }
        for (c = 1; c <= NF; c++) last[c] = $c
        last_t = $1
        have = 1
    }
    END { for (e = 1; e <= count; e++) if (!(e in done)) exit 3 }' "$1.txt" > "$1_$2.frozen" ||
        fail "cannot freeze the stages of $events"

    # Every node is held by a source at its frozen value. A stage output is held through a 1 MH
    # inductor with a 1 F capacitor across it, and that capacitor is cut to 1e-30 F while its own
    # stage is measured, so the output is free at every noise frequency and one deck serves all.
    {
        echo "* $1 $2 stages frozen at their crossings"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        cat "$1_body.sp"
        echo
        echo "* every free node held, stage outputs through an inductor"
        awk -v events="$events" '
        BEGIN {
            while ((getline line < events) > 0) {
                split(line, f, " ")
                n = split(f[1], parts, ":")
                for (j = 1; j <= n; j++) output[parts[j]] = 1
            }
        }
        {
            if ($1 in output) {
                printf "vfreeze%d freeze%d 0 0\nlfreeze%d freeze%d %s 1meg\n", NR, NR, NR, NR, $1
                printf "chold%d freeze%d %s 1\n", NR, NR, $1
                delete output[$1]
            } else printf "vfreeze%d %s 0 0\n", NR, $1
        }
        END { for (name in output) { print "not free: " name > "/dev/stderr"; exit 2 } }' "$1.free" ||
            fail "a stage of $events is held by a source"
        echo ".control"
        echo "set wr_singlescale"
        awk -v free="$1.free" -v events="$events" -v name="$1_$2" '
        BEGIN {
            while ((getline line < free) > 0) index_of[line] = ++nodes
            while ((getline line < events) > 0) { split(line, f, " "); item[++count] = f[1] }
        }
        function hold(e, value,    parts, n, j) {
            n = split(item[e], parts, ":")
            for (j = 1; j <= n; j++) printf "alter @chold%d[capacitance] = %s\n", index_of[parts[j]], value
        }
        function finish(e,    parts) {
            hold(e, "1e-30")
            probe = split(item[e], parts, ":") == 2 ? "v(" parts[1] "," parts[2] ")" : "v(" item[e] ")"
            printf "noise %s vdd dec 16 1e7 1e12\n", probe
            printf "setplot noise%d\nlet power = onoise_spectrum * onoise_spectrum\n", 2 * (++runs) - 1
            printf "wrdata %s_stage%d.txt power\n", name, e
            hold(e, 1)
        }
        {
            if ($1 != current_event) {
                if (current_event) finish(current_event)
                current_event = $1
            }
            printf "alter @vfreeze%d[dc] = %s\n", $2, $3
        }
        END { if (current_event) finish(current_event) }' "$1_$2.frozen"
        echo ".endc"
        echo ".end"
    } > "$1_$2_noise.sp"
    run_deck "$1_$2_noise"

    # variance per edge, stage by stage
    stage=0
    total=0
    while read -r item time slew swing; do
        stage=$((stage + 1))
        tau=$(calc "$swing / $slew")
        variance=$(awk -v tau="$tau" -v slew="$slew" '
        function weight(f) { return f < 2 / tau ? 4 * sin(3.14159265358979 * f * tau) ^ 2 : 2 }
        { if (NR > 1) sum += (weight(f) * p + weight($1) * $2) / 2 * ($1 - f); f = $1; p = $2 }
        END { if (NR < 10) exit 2; printf "%.6e\n", sum / slew ^ 2 }' "$1_$2_stage$stage.txt") ||
            fail "no noise spectrum for stage $stage of $events"
        echo "$2 stage $item at $time: slew $slew V/s, tau $tau s, rms $(calc "sqrt($variance) * 1e15") fs" >> noise.log
        total=$(calc "$total + $variance")
    done < "$events"
    echo "$total"
}

# detector with the reference buffer, both inputs switching as in lock: noise_detector_body CODE VTUNE_I
noise_detector_body() {
    vtune_i=$2
    set -- $(bits "$1" 5)
    cat <<EOF

* supplies, vdd is the input source of every .noise
vdd vdd 0 {vdd} ac 1
xbias ib_vco ib_qdiv ib_cmli ib_cmlq ib_cp vdd 0 bias
xdvco ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xdqdiv ib_qdiv ib_qdiv 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xdcmli ib_cmli ib_cmli 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xdcmlq ib_cmlq ib_cmlq 0 0 sg13_lv_nmos w=4u l=0.5u ng=2

* reference through the reference buffer, feedback through a copy of the divider's output stage
vrefsrc refsrc 0 pulse(0 {vdd} 0.5n 60p 60p {0.5/fref-60p} {1/fref})
rrefsrc refsrc refin 50
xrefbuf refin refo ctrl_clk vdd 0 refbuf
xctrlload ctrl_load ctrl_clk vdd 0 sg13g2_inv_1
vfbsrc fbsrc 0 pulse(0 {vdd} 0.8n 60p 60p {0.5/fref-60p} {1/fref})
rfbsrc fbsrc fbin 50
xfbinv fbmid fbin vdd 0 sg13g2_inv_1
xfbn fb fbmid 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1
xfbp fb fbmid vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1
xfbwire fb 0 cparasitic c=15f

* detector
vclr lockwin_clr 0 0
xpfd refo fb up upb dn dnb lockwin lockwin_clr cp_en vdd 0 pfd
xflagload flag_load lockwin vdd 0 sg13g2_inv_1

* pumps as the load, outputs held where the loop settles
$(code_sources $1 $2 $3 $4 $5)
vcalup cal_up 0 0
vcaldn cal_dn 0 0
ven cp_en 0 {vdd}
vholdp vtune_p 0 {vdd/2}
vholdi vtune_i 0 $vtune_i
xcpp up upb dn dnb ip0 ip1 ip2 ip3 ip4 cal_up cal_dn vtune_p itrim ib_cp vdd 0 cpp
xcpi up upb dn dnb itrim vtune_i vdd 0 cpi
EOF
}

# quadrature divider to the loaded phases, driven like the tank: noise_clock_body COMMON AMPLITUDE FREQ
noise_clock_body() {
    cat <<EOF

* supplies, vdd is the input source of every .noise
vdd vdd 0 {vdd} ac 1
xbias ib_vco ib_qdiv ib_cmli ib_cmlq ib_cp vdd 0 bias
xdvco ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xdcp ib_cp ib_cp 0 0 sg13_lv_nmos w=4u l=0.5u ng=2

* tank swing from the oscillator run, 50 Ohm a side
vsrcp srcp 0 sin($1 $2 $3)
vsrcn srcn 0 sin($1 -$2 $3)
rsrcp srcp tankp 50
rsrcn srcn tankn 50

* divider, converters, phase buffers and samplers
xqdiv tankp tankn ip in qp qn ib_qdiv vdd 0 qdiv
xcmli ip in ci0 ci180 ib_cmli vdd 0 cml2cmos
xcmlq qp qn cq90 cq270 ib_cmlq vdd 0 cml2cmos
EOF
    noise_phases_body
}

# phase buffers with their samplers and the feedback divider on the taps
noise_phases_body() {
    cat <<EOF
xbufi ci0 ci180 ck0 ck180 tap0 tap180 vdd 0 phasepair
xbufq cq90 cq270 ck90 ck270 tap90 tap270 vdd 0 phasepair
xs0 ck0 0 cap_cmim w=8.16u l=8.16u
xs90 ck90 0 cap_cmim w=8.16u l=8.16u
xs180 ck180 0 cap_cmim w=8.16u l=8.16u
xs270 ck270 0 cap_cmim w=8.16u l=8.16u

* feedback divider into the detector's flip-flop and the prescaler
xdiv16 tap0 tap90 tap180 tap270 fb vdd 0 tspc16
xwfb fb 0 cparasitic c=15f
xfbff fbq fbqn fb vdd vdd vdd 0 sg13g2_dfrbp_1
xpresc fb fb4 vdd 0 presc4
EOF
}

# feedback divider on its own, the four phases from pulse sources through 1 kOhm, which is near
# the output resistance of the converter's last inverter: noise_divider_body FREQ
noise_divider_body() {
    cat <<EOF

* supplies, vdd is the input source of every .noise
vdd vdd 0 {vdd} ac 1

* four phases at fvco / 2
EOF
    for phase in 0 90 180 270; do
        name=ci$phase
        [ "$phase" = 0 ] || [ "$phase" = 180 ] || name=cq$phase
        cat <<EOF
v$name src$name 0 pulse(0 {vdd} $(calc "$phase / 360 / $1") 25p 25p $(calc "0.5 / $1 - 25e-12") $(calc "1 / $1"))
r$name src$name $name 1k
EOF
    done
    noise_phases_body
}

# Edge-time records, written to $1: noise_edges FILE IP_CODE VTUNE_I
noise_edges() {
    file=$1
    period=$(calc "1 / $SIGNOFF_FREF")

    # reference path and detector: both rising edges and both ends of the reset
    # The first reference edge is used, 0.5 ns in, because the detector is reset at the start.
    noise_detector_body "$2" "$3" > noise_detector_body.sp
    stop=2.8e-9
    edge_run noise_detector "$stop" ""
    rm -f noise_detector_*.events
    edge_events noise_detector ref "xrefbuf.xdelay.net1 xrefbuf.xdelay.net2 xrefbuf.xdelay.net3 xrefbuf.refd
        xrefbuf.xdrive.net1 refo xpfd.xffup.clkneg xpfd.xffup.clkpos xpfd.xffup.net5 xpfd.xffup.net1
        xpfd.qup xpfd.upn1 up" rise "$stop" 0.4e-9
    edge_events noise_detector ref "xpfd.xffdn.clkneg xpfd.xffdn.clkpos xpfd.xffdn.net5 xpfd.xffdn.net1
        xpfd.qdn xpfd.dnn1 dn" rise "$stop" 0.4e-9
    edge_events noise_detector ref "xpfd.xffup.net6 xpfd.xffup.net4 xpfd.xffup.net5 xpfd.xffup.net1
        xpfd.qup xpfd.upn1 up" fall "$stop" 0.4e-9
    edge_events noise_detector ref "xpfd.xffdn.net6 xpfd.xffdn.net4 xpfd.xffdn.net5 xpfd.xffdn.net1
        xpfd.qdn xpfd.dnn1 dn" fall "$stop" 0.4e-9
    ref_variance=$(edge_noise noise_detector ref) || exit 1

    # output path of phase 0, from the tank swing of the ISF run
    # A slight imbalance on the latches starts the divider, and the converters' coupling
    # capacitors start near their running charge.
    swing=$(awk '$1 == "point" { if (n++ == 0 || $3 > high) high = $3; if (n == 1 || $3 < low) low = $3 }
        END { if (n == 0) exit 2; printf "%.4f %.4f\n", (high + low) / 2, (high - low) / 2 }' noise_isf.fit) ||
        fail "no tank swing in noise_isf.fit"
    noise_clock_body $swing "$(calc "32 * $SIGNOFF_FREF")" > noise_clock_body.sp
    stop=3.6e-9
    edge_run noise_clock "$stop" ".ic v(xqdiv.mp)={vdd-0.18} v(xqdiv.mn)={vdd-0.22} v(xqdiv.sp)={vdd-0.18} v(xqdiv.sn)={vdd-0.22}"
    rm -f noise_clock_*.events
    edge_events noise_clock out "xqdiv.mp:xqdiv.mn xqdiv.ia1p:xqdiv.ia1n ip:in xcmli.p1 xcmli.p2 ci0 xbufi.a1 xbufi.a2
        xbufi.a3 ck0" rise "$(calc "$stop - 0.2e-9")" 0.1e-9
    out_variance=$(edge_noise noise_clock out) || exit 1

    # feedback divider
    # The first three stages of tspc16 start high and the last low, so the first tap edges
    # ripple through to a rising fb edge.
    noise_divider_body "$(calc "16 * $SIGNOFF_FREF")" > noise_divider_body.sp
    stop=1.5e-9
    edge_run noise_divider "$stop" ".ic v(xdiv16.s1_q)={vdd} v(xdiv16.s2_q)={vdd} v(xdiv16.s3_q)={vdd} v(xdiv16.s4_q)=0"
    rm -f noise_divider_*.events
    edge_events noise_divider div "tap0 xdiv16.s1_q xdiv16.c2 xdiv16.s2_q xdiv16.c3 xdiv16.s3_q xdiv16.c4
        xdiv16.s4_q xdiv16.fbb fb" rise "$stop" 0.2e-9
    div_variance=$(edge_noise noise_divider div) || exit 1

    for source in ref div out; do
        eval variance=\$${source}_variance
        rate=$SIGNOFF_FREF
        [ "$source" != out ] || rate=$(calc "16 * $SIGNOFF_FREF")
        echo "noise_${source}_edge_fs = $(calc "sqrt($variance) * 1e15")"
        for offset in $noise_grid; do
            echo "noise $source time $offset $(calc "2 * $variance / $rate")"
        done >> "$file"
    done
}

# Every noise record at the corner, appended to $1: measure_noise FILE BAND VTUNE_I IP_CODE
# BAND and VTUNE_I are the lock point of the band nearest 32 fref and IP_CODE the pump code. The
# pumps' on-time comes from the detector run of the edge records.
# It runs in a subshell so that none of its variables reach the caller.
measure_noise() {
    [ $# -eq 4 ] || fail "measure_noise FILE BAND VTUNE_I IP_CODE"
    (noise_all "$@") || fail "no noise records at this corner"
}

noise_all() {
    noise_vco "$2" "$3"
    noise_vco_records "$1"
    noise_filter "$1"
    noise_edges "$1" "$4" "$3"
    on_time=$(awk '$1 == "up" { up[++u] = $2 } $1 == "dn" { dn[++d] = $2 }
        END {
            if (u != 2 || d != 2) exit 2
            start = up[1] > dn[1] ? up[1] : dn[1]
            stop = up[2] < dn[2] ? up[2] : dn[2]
            if (stop <= start) exit 3
            printf "%.6e\n", stop - start
        }' noise_detector_ref.events) || fail "no on-time of both pumps in noise_detector_ref.events"
    echo "noise_pump_on_time_ps = $(calc "$on_time * 1e12")"
    noise_pumps "$1" "$3" "$4" "$on_time"
}
