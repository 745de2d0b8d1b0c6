# Settling run of the loop: transistor detector, pumps, filter, bias and reference buffer around a
# behavioural oscillator and divider chain (sourced after lib.sh and toplevel.sh)

# Prints the oscillator of band $2 from the vco records of parameter file $1 as a frequency offset
# in ppm of 32 fref, bilinear in vtune_i and vtune_p. Each vtune_p column gets a hat weight, and
# pwl extrapolates the end segments, so the table is also extended linearly beyond its edges.
settle_oscillator() {
    awk -v band="$2" -v target="$(calc "32 * $SIGNOFF_FREF")" '
        $1 == "vco" && $2 == band {
            if (!($4 in seen_p)) { seen_p[$4] = 1; columns[++ncolumns] = $4 }
            if (!($3 in seen_i)) { seen_i[$3] = 1; rows[++nrows] = $3 }
            ppm[$3, $4] = 1e6 * ($5 / target - 1)
        }
        END {
            if (nrows < 2 || ncolumns < 2) exit 1
            for (a = 1; a <= nrows; a++) for (b = a + 1; b <= nrows; b++)
                if (rows[b] + 0 < rows[a] + 0) { t = rows[a]; rows[a] = rows[b]; rows[b] = t }
            for (a = 1; a <= ncolumns; a++) for (b = a + 1; b <= ncolumns; b++)
                if (columns[b] + 0 < columns[a] + 0) { t = columns[a]; columns[a] = columns[b]; columns[b] = t }
            line = "bdetune detune 0 v = 0"
            for (j = 1; j <= ncolumns; j++) {
                hat = "pwl(v(vtune_p)"
                for (k = 1; k <= ncolumns; k++) hat = hat sprintf(", %s, %d", columns[k], k == j)
                curve = "pwl(v(vtune_i)"
                for (k = 1; k <= nrows; k++) {
                    if (!((rows[k], columns[j]) in ppm)) exit 1
                    curve = curve sprintf(", %s, %.3f", rows[k], ppm[rows[k], columns[j]])
                }
                line = line "\n+ + " hat ")*" curve ")"
            }
            print line
        }' "$1" || fail "no complete oscillator table for band $2 in $1"
}

# Writes $1.sp: the reference delayed by $2, cp_en asserted at $3, a run of $4 seconds, the
# oscillator of band $5 from parameter file $6 started at vtune_i = $7, and a divider delay of $8
# from the tank to the feedback edge at the detector, less the driver's own delay.
write_settle() {
    ndiv=32
    fb_nominal=$(calc "$SIGNOFF_FREF")
    sharpness=$(calc "2.2 / (2 * 3.14159265 * $SIGNOFF_FREF * 60e-12)")
    {
        cat <<EOF
* akaquadclock settling run
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
$(loop_front_cells)
vdd vdd 0 {vdd}

* reference through its source impedance
vref refsource 0 pulse(0 {vdd} $2 60p 60p {0.5/fref-60p} {1/fref})
rref refsource ref 50
xrefbuf ref refo ctrl_clk vdd 0 refbuf
xctrl ctrl_clk_in ctrl_clk vdd 0 sg13g2_inv_1

* bias, with the oscillator and converter outputs into their consumers' diodes
$(bias_lines)

* detector, pumps and filter
xpfd refo fb up upb dn dnb lockwin lockwin_clr cp_en vdd 0 pfd
xlockwin lockwin_in lockwin vdd 0 sg13g2_inv_1
xcpp up upb dn dnb ip0 ip1 ip2 ip3 ip4 cal_up cal_dn vtune_p itrim ib_cp vdd 0 cpp
xcpi up upb dn dnb itrim vtune_i vdd 0 cpi
xfilter vtune_p vtune_i vi_hold vdd 0 cpfilter
$(code_sources $(bits "$preset_ip_code" 5))
vcpen cp_en 0 pwl(0 0 $3 0 {$3+100p} {vdd})
vhold vi_hold 0 0
vcalup cal_up 0 0
vcaldn cal_dn 0 0

* routes between blocks, as in the top level
xwfb fb 0 cparasitic c=15f
xwref refo 0 cparasitic c=10f
xwup up 0 cparasitic c=4f
xwdn dn 0 cparasitic c=4f
xwupb upb 0 cparasitic c=4f
xwdnb dnb 0 cparasitic c=4f
xwvp vtune_p 0 cparasitic c=20f
xwvi vtune_i 0 cparasitic c=20f

* Behavioural oscillator and dividers. The phase node holds the feedback phase in cycles less
* that of 32 fref, so it stays near zero and keeps the solver's tolerances fine.
EOF
        settle_oscillator "$6" "$5"
        cat <<EOF
cphase phase 0 1n
bphase 0 phase i = 1n * $fb_nominal * 1e-6 * v(detune)
* The divider's delay is taken out of the phase at the present frequency. The edge starts low,
* as the reference does, to keep the operating point away from mid-rail.
bdivider fbsource 0 v = {vdd/2}*(1 - tanh($sharpness*cos(2*pi*($fb_nominal*(time - $8) + v(phase)
+ - $8 * $fb_nominal * 1e-6 * v(detune)))))

* feedback driver, tspc16's output stage behind a kit inverter, loaded by the prescaler's input
* flip-flop, because nothing in this run reads fb4
rfbsource fbsource fbin 50
xfbinv fbmid fbin vdd 0 sg13g2_inv_1
xfbn fb fbmid 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=1
xfbp fb fbmid vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1
xpresc fb vdd 0 presc4_front
EOF
        lock_detector "$3"
        cat <<EOF

* The detector's flip-flops start cleared, as in the top-level deck.
.ic v(vtune_i)=$7 v(phase)=0 v(xpfd.qup)=0 v(xpfd.qdn)=0
.options method=trap
.tran 5p $4 0 100p
.control
set wr_singlescale
set wr_vecnames
save v(refo) v(fb) v(fbsource) v(refsource) v(vtune_i) v(vtune_p) v(lockwin) v(lock) v(lost) v(lockwin_clr)
run
wrdata $1.txt v(refo) v(fb) v(fbsource) v(refsource) v(vtune_i) v(vtune_p) v(lockwin) v(lock) v(lost) v(lockwin_clr)
rusage everything
.endc
.end
EOF
    } > "$1.sp"
}
