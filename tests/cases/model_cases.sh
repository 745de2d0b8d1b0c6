#!/bin/sh
# Writes the model's parameter files into folder $1 (tests/cases): make cases
set -e
out=${1:?usage: model_cases.sh FOLDER}

# synthetic corner from the first-cut loop budget
awk 'BEGIN {
    print "# Synthetic parameters from the first-cut loop budget, written by tests/cases/model_cases.sh, for model tests until the model bench measures a corner"
    print "corner synthetic"
    print "vdd 1.2"
    print "temp 27"
    print "fref 225e6"
    print "ndiv 32"

    # bands 2.3% apart around 7.2 GHz, Kvi 1 GHz/V, Kvp 300 MHz/V about 0.6 V
    split("0.3 0.45 0.6 0.75 0.9", vi, " ")
    split("0.3 0.6 0.9", vp, " ")
    for (band = 0; band < 8; band++) {
        centre = 7.2e9 * 1.023 ^ (3.5 - band)
        for (i = 1; i <= 5; i++)
            for (p = 1; p <= 3; p++)
                printf "vco %d %g %g %.6e\n", band, vi[i], vp[p], centre + 1e9 * (vi[i] - 0.6) + 3e8 * (vp[p] - 0.6)
    }

    # 1.5% slower at 125 C
    for (band = 0; band < 8; band++) {
        centre = 7.2e9 * 1.023 ^ (3.5 - band)
        for (i = 1; i <= 5; i++)
            printf "vco_temp 125 %d %g %.6e\n", band, vi[i], 0.985 * (centre + 1e9 * (vi[i] - 0.6))
    }

    # pumps: flat from 0.3 to 0.9 V, half at 0.15 V from a rail, none at the rail
    split("0 0.15 0.3 0.6 0.9 1.05 1.2", vout, " ")
    split("1 1 1 1 1 0.5 0", up, " ")
    split("0 0.5 1 1 1 1 1", dn, " ")
    for (code = 0; code < 32; code++) {
        ip = 0.5e-3 * 6 ^ (code / 31)
        for (v = 1; v <= 7; v++) printf "cpp %d %g %.6e %.6e\n", code, vout[v], ip * up[v], ip * dn[v]
        for (v = 1; v <= 7; v++) printf "cal %d %g %.6e %.6e\n", code, vout[v], ip / 24 * up[v], ip / 24 * dn[v]
        for (v = 1; v <= 7; v++) printf "cpi %d %g %.6e %.6e\n", code, vout[v], ip / 100 * up[v], ip / 100 * dn[v]
    }

    print "pfd_reset_s 450e-12"
    print "pfd_offset_s 0"
    print "pfd_window_s 200e-12"
    print "div_delay_s 300e-12"
    print "filter_rp_ohm 1500"
    print "filter_vrest_v 0.6"
    print "filter_cp_f 5e-12"
    print "filter_ci_f 12e-12"
    print "filter_vmid_v 0.6"
    print "filter_rhold_ohm 2000"

    # oscillator 1/f2 at -110 dBc/Hz at 1 MHz, white pumps, Rp thermal, 100 fs edge jitter each
    split("1e4 1e5 1e6 1e7 1e8", offset, " ")
    for (k = 1; k <= 5; k++) printf "noise vco phase %g %.4e\n", offset[k], 2e-11 * (1e6 / offset[k]) ^ 2
    for (k = 1; k <= 5; k++) printf "noise cpp current %g 1e-23\n", offset[k]
    for (k = 1; k <= 5; k++) printf "noise cpi current %g 1e-27\n", offset[k]
    for (k = 1; k <= 5; k++) printf "noise filter voltage %g 2.5e-17\n", offset[k]
    for (k = 1; k <= 5; k++) printf "noise ref time %g 1e-34\n", offset[k]
    for (k = 1; k <= 5; k++) printf "noise div time %g 1e-34\n", offset[k]
    for (k = 1; k <= 5; k++) printf "noise out time %g 1e-34\n", offset[k]
}' > "$out/model_synthetic.params"

# A small corner with a straight-line oscillator and pumps that do not move with vout.
# Arguments: title, fref, Kvp, Kvi, Ip, Ii, Rp, Cp, Ci
small() {
    awk -v title="$1" -v fref="$2" -v kvp="$3" -v kvi="$4" -v ip="$5" -v ii="$6" \
        -v rp="$7" -v cp="$8" -v ci="$9" 'BEGIN {
        print "# " title ", written by tests/cases/model_cases.sh"
        print "corner small"
        print "vdd 1.2"
        print "temp 27"
        print "fref " fref
        print "ndiv 32"
        for (band = 0; band < 8; band++)
            for (i = 0; i < 2; i++)
                for (p = 0; p < 2; p++) {
                    vi = 0.59 + 0.02 * i
                    vp = 0.59 + 0.02 * p
                    printf "vco %d %g %g %.9e\n", band, vi, vp, 7.2e9 + kvi * (vi - 0.6) + kvp * (vp - 0.6)
                }
        for (code = 0; code <= 31; code += 31)
            for (v = 0; v <= 1.2; v += 1.2) {
                printf "cpp %d %g %.6e %.6e\n", code, v, ip, ip
                printf "cal %d %g %.6e %.6e\n", code, v, ip / 24, ip / 24
                printf "cpi %d %g %.6e %.6e\n", code, v, ii, ii
            }
        print "pfd_reset_s 450e-12"
        print "pfd_offset_s 0"
        print "div_delay_s 300e-12"
        print "filter_rp_ohm " rp
        print "filter_vrest_v 0.6"
        print "filter_cp_f " cp
        print "filter_ci_f " ci
        print "filter_vmid_v 0.6"
        print "filter_rhold_ohm 2000"
    }'
}

# type-II loops: fref is set so high that the detector delay vanishes, and Cp so small that its pole does
small "Type-II loop, zeta 1.000, wn 10.545 Mrad/s" 1e12 3e8 1e9 1.5e-3 42.7e-6 1500 1e-21 12e-12 \
    > "$out/loop_type2.params"
small "Type-II loop, zeta 0.500, wn 21.09 Mrad/s" 1e12 3e8 1e9 1.5e-3 170.8e-6 1500 1e-21 12e-12 \
    > "$out/loop_type2_low_zeta.params"

# jitter of a loop far below 10 kHz: the oscillator's 1/f2 and the output's flat time jitter pass whole
{
    small "Jitter through a loop far below 10 kHz" 225e6 3e8 1e9 1e-8 1e-16 1500 5e-12 12e-12
    for f in 1e3 1e6 1e9; do
        awk -v f=$f 'BEGIN { printf "noise vco phase %g %.9e\n", f, 20 / (f * f) }'
        echo "noise out time $f 1e-30"
    done
} > "$out/jitter_flat.params"

# jitter of a loop far above 100 MHz: reference time jitter passes whole
{
    small "Jitter through a loop far above 100 MHz, zeta 1, wn 2 pi 20 GHz" 1e12 1e11 1e11 8.0424772e-2 5.0532375e-3 1000 1e-21 1e-15
    for f in 1e3 1e9; do
        echo "noise ref time $f 1e-30"
    done
} > "$out/jitter_wide.params"

# pumps whose current runs out before the table ends
{
    small "Pumps clipped at their compliance ends" 225e6 3e8 1e9 1.5e-3 1e-5 1500 5e-12 12e-12 |
        grep -v '^cpp\|^cal\|^cpi'
    for code in 0 31; do
        echo "cpp $code 0.2 1e-3 1e-3"
        echo "cpp $code 0.8 1e-3 1e-3"
        echo "cpp $code 1.0 0 1e-3"
        echo "cal $code 0.2 2e-4 2e-4"
        echo "cal $code 0.8 2e-4 2e-4"
        echo "cal $code 1.0 0 2e-4"
        echo "cpi $code 0.1 1e-3 0"
        echo "cpi $code 0.3 1e-3 1e-3"
        echo "cpi $code 0.9 1e-3 1e-3"
        echo "cpi $code 1.1 0 1e-3"
    done
} > "$out/pump_clip.params"

# inputs that must be refused
base="$out/loop_type2.params"
sed -e '1s/.*/# No filter_ci_f record, written by tests\/cases\/model_cases.sh/' -e '/^filter_ci_f/d' "$base" \
    > "$out/bad_missing_record.params"
sed -e '1s/.*/# vco grid without one point, written by tests\/cases\/model_cases.sh/' -e '/^vco 5 0.61 0.59/d' "$base" \
    > "$out/bad_ragged_grid.params"
sed -e '1s/.*/# Letters in a number, written by tests\/cases\/model_cases.sh/' -e 's/^filter_rp_ohm .*/filter_rp_ohm 1k5/' "$base" \
    > "$out/bad_letters.params"
sed -e '1s/.*/# A record the model does not know, written by tests\/cases\/model_cases.sh/' -e 's/^filter_vmid_v/filter_vmiddle_v/' "$base" \
    > "$out/bad_unknown_record.params"
sed -e '1s/.*/# A noise source of the wrong kind, written by tests\/cases\/model_cases.sh/' "$base" > "$out/bad_noise_kind.params"
echo "noise vco current 1e6 1e-20" >> "$out/bad_noise_kind.params"
sed -e '1s/.*/# A record given twice, written by tests\/cases\/model_cases.sh/' "$base" > "$out/bad_twice.params"
echo "fref 225e6" >> "$out/bad_twice.params"

# integral pump UP 2% above DN with a 0.9 ns reset: the loop settles where the charges balance,
# at -0.9 ns * 0.02 = -18 ps
awk 'NR == 1 { print "# Synthetic corner with the integral pump 2% strong up and a 0.9 ns reset, written by tests/cases/model_cases.sh"; next }
     $1 == "cpi" { $4 = sprintf("%.6e", $4 * 1.02) }
     $1 == "pfd_reset_s" { $2 = "0.9e-9" }
     { print }' "$out/model_synthetic.params" > "$out/pump_mismatch.params"
