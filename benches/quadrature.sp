qdiv quadrature spacing and duty at 7.2 GHz, each phase loaded by its buffer
.param fin=7.2e9 famp=0.8 fbias=0.6

* supplies and bias
vdd vdd 0 {vdd}
vqdiv vdd vddq 0
vcml vdd vddc 0
xbias ib_vco ib_qdiv ib_cmli ib_cmlq ib_cp vdd 0 bias
xdvco ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xdcp ib_cp ib_cp 0 0 sg13_lv_nmos w=4u l=0.5u ng=2

* large clock like the tank swing, 0.8 V peak a side through 50 Ohm and pad capacitance
vsrcp srcp 0 sin({fbias} {famp} {fin})
vsrcn srcn 0 sin({fbias} {-famp} {fin})
rsrcp srcp ckp 50
rsrcn srcn ckn 50
xpadp ckp 0 cap_cmim w=3.65u l=3.65u
xpadn ckn 0 cap_cmim w=3.65u l=3.65u

* divider and its converters
xdiv ckp ckn ip in qp qn ib_qdiv vddq 0 qdiv
xcmli ip in ck0 ck180 ib_cmli vddc 0 cml2cmos
xcmlq qp qn ck90 ck270 ib_cmlq vddc 0 cml2cmos

* phase buffers, samplers and the divider that phase 0 clocks
xbufi ck0 ck180 ph0 ph180 tap0 tap180 vdd 0 phasepair
xbufq ck90 ck270 ph90 ph270 tap90 tap270 vdd 0 phasepair
xs0 ph0 0 cap_cmim w=8.16u l=8.16u
xs90 ph90 0 cap_cmim w=8.16u l=8.16u
xs180 ph180 0 cap_cmim w=8.16u l=8.16u
xs270 ph270 0 cap_cmim w=8.16u l=8.16u
xtspc tap0 tap90 tap180 tap270 fb vdd 0 tspc16

* A noiseless deck holds the toggle loop at its balanced point, so one
* valid state is set on the latch outputs to start it.
.ic v(xdiv.mp)={vdd} v(xdiv.mn)={vdd-0.4} v(xdiv.sp)={vdd} v(xdiv.sn)={vdd-0.4}

* The self-biased converters park the buffers and the TSPC divider at mid-rail,
* so the operating point converges only with a light shunt on every node.
.options method=trap rshunt=1e10

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 90 input cycles at 100 steps a cycle. The spacing error still creeps for
* about 60 cycles after the start, so the post script reads the last 5 cycles
* of the 3.6 GHz phases and checks them against the 5 before.
tran 1.389p 12.5n
meas tran iq avg i(vqdiv) from=4.167n to=11.111n
meas tran ic avg i(vcml) from=4.167n to=11.111n
let iqdiv_ma = 1e3*iq
let icml_ma = 0.5e3*ic
print iqdiv_ma icml_ma
wrdata quadrature.txt v(ip) v(in) v(qp) v(qn) v(ck0) v(ck180) v(ck90) v(ck270) v(ph0) v(ph90) v(ph180) v(ph270) v(tap0) v(fb)
.endc

.end
