# Shared helpers for the command benches (sourced, not run)

root=$(pwd)
meas="$root/build/bin/pllmeas"

fail() {
    echo "error: $*" >&2
    exit 1
}

# run folder and ngspice start-up
enter_run_folder() {
    [ -n "$SIGNOFF_DIR" ] || fail "SIGNOFF_DIR is not set"
    [ -f "$SIGNOFF_HEADER" ] || fail "no header at $SIGNOFF_HEADER"
    [ -f "$SIGNOFF_NETLIST" ] || fail "no netlist at $SIGNOFF_NETLIST"
    [ -x "$meas" ] || fail "$meas is not built (make tools)"
    cd "$SIGNOFF_DIR" || fail "cannot enter $SIGNOFF_DIR"
    osdi=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice/osdi
    {
        echo "set num_threads=1"
        echo "set ng_nomodcheck"
        for model in psp103 psp103_nqs r3_cmc mosvar; do
            echo "osdi $osdi/$model.osdi"
        done
    } > .spiceinit
}

# Runs deck $1.sp and fails on any simulator error. ngspice writes its progress without line
# breaks, so an error message can start in the middle of a line.
run_deck() {
    ngspice -b "$1.sp" > "$1.log" 2>&1 || fail "ngspice failed on $1.sp (see $SIGNOFF_DIR/$1.log)"
    if grep -qiE '^error|(^|[^a-z_])error:|fatal|no such vector|simulation\(s\) aborted|timestep too small' "$1.log"; then
        fail "ngspice reported an error in $1.sp (see $SIGNOFF_DIR/$1.log)"
    fi
}

# bias with every output but the pump's into the diode of its consumer
bias_lines() {
    cat <<EOF
xbias ib_vco ib_qdiv ib_cmli ib_cmlq ib_cp vdd 0 bias
xdvco ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xdqdiv ib_qdiv ib_qdiv 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xdcmli ib_cmli ib_cmli 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xdcmlq ib_cmlq ib_cmlq 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
EOF
}

# pump code sources from .param code
code_lines() {
    cat <<'EOF'
vip0 ip0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vip1 ip1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vip2 ip2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vip3 ip3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vip4 ip4 0 {vdd*(floor(code/16)-2*floor(code/32))}
EOF
}

# pump code sources from bits $1 (ip0) to $5 (ip4)
code_sources() {
    k=0
    for bit in "$@"; do
        echo "vip$k ip$k 0 {$bit*vdd}"
        k=$((k + 1))
    done
}

# Deck lines of the models, the supply and the oscillator loaded by its divider and converters,
# tuned by nodes vi and vp and switched by band0 to band2. $1 replaces the supply's value.
loaded_oscillator() {
    supply=${1:-'{vdd}'}
    cat <<EOF
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
vdd vdd 0 $supply
xbias ib_vco ib_qdiv ib_cmli ib_cmlq ib_cp vdd 0 bias
xcoil tankp tankn 0 coil
xvco tankp tankn vi vp band0 band1 band2 ib_vco vdd 0 vco
xqdiv tankp tankn ip in qp qn ib_qdiv vdd 0 qdiv
xcmli ip in ci0 ci180 ib_cmli vdd 0 cml2cmos
xcmlq qp qn cq90 cq270 ib_cmlq vdd 0 cml2cmos
xcpload ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u
EOF
}

# Prints value NAME from a pllmeas answer held in a file.
figure() {
    value=$(sed -n "s/^$1 = //p" "$2" | head -n 1)
    [ -n "$value" ] || fail "no $1 in $2"
    echo "$value"
}

# Floating-point arithmetic through awk.
calc() {
    awk "BEGIN { printf \"%.9g\n\", ($*) }"
}

bits() {
    code=$1
    width=$2
    index=0
    while [ "$index" -lt "$width" ]; do
        printf '%s ' $(( (code >> index) & 1 ))
        index=$((index + 1))
    done
}
