qdiv toggle sweep from a 300 mV peak differential sine
.param fin=8e9 famp=0.15 fbias=0.6

* supplies and bias
vdd vdd 0 {vdd}
vqdiv vdd vddq 0
xbias ib_vco ib_qdiv ib_cmli ib_cmlq ib_cp vdd 0 bias
xdvco ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xdcp ib_cp ib_cp 0 0 sg13_lv_nmos w=4u l=0.5u ng=2

* clock source, 50 Ohm and pad capacitance per side
vsrcp srcp 0 sin({fbias} {famp} {fin})
vsrcn srcn 0 sin({fbias} {-famp} {fin})
rsrcp srcp ckp 50
rsrcn srcn ckn 50
xpadp ckp 0 cap_cmim w=3.65u l=3.65u
xpadn ckn 0 cap_cmim w=3.65u l=3.65u

* divider and its converters
xdiv ckp ckn ip in qp qn ib_qdiv vddq 0 qdiv
xcmli ip in ck0 ck180 ib_cmli vdd 0 cml2cmos
xcmlq qp qn ck90 ck270 ib_cmlq vdd 0 cml2cmos

* phase buffers and samplers
xbuf0 ck0 ph0 tap0 vdd 0 phasebuf
xbuf90 ck90 ph90 tap90 vdd 0 phasebuf
xbuf180 ck180 ph180 tap180 vdd 0 phasebuf
xbuf270 ck270 ph270 tap270 vdd 0 phasebuf
xs0 ph0 0 cap_cmim w=8.16u l=8.16u
xs90 ph90 0 cap_cmim w=8.16u l=8.16u
xs180 ph180 0 cap_cmim w=8.16u l=8.16u
xs270 ph270 0 cap_cmim w=8.16u l=8.16u

* A noiseless deck holds the toggle loop at its balanced point, so one
* valid state is set on the latch outputs to start it.
.ic v(xdiv.mp)={vdd} v(xdiv.mn)={vdd-0.4} v(xdiv.sp)={vdd} v(xdiv.sn)={vdd-0.4}

* The self-biased converters park the phase buffers at mid-rail, so the
* operating point converges only with a light shunt on every node.
.options method=trap rshunt=1e10

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* supply current at 7.2 GHz
alterparam fin=7.2e9
reset
tran 2.778p 3.333n
meas tran iq avg i(vqdiv) from=1.667n to=3.333n
let iqdiv_ma = 1e3*iq
print iqdiv_ma

* frequency sweep, 48 cycles a point and 50 steps a cycle
foreach f 4.00e9 4.25e9 4.50e9 4.75e9 5.00e9 5.25e9 5.50e9 5.75e9 6.00e9 6.25e9 6.50e9 6.75e9 7.00e9 7.10e9 7.20e9 7.30e9 7.40e9 7.50e9 7.60e9 7.70e9 7.80e9 7.90e9 8.00e9 8.10e9 8.20e9 8.30e9 8.40e9 8.50e9 8.60e9 8.70e9 8.80e9 8.90e9 9.00e9 9.10e9 9.20e9 9.30e9 9.40e9 9.50e9 9.60e9 9.70e9 9.80e9 9.90e9 10.00e9 10.10e9 10.20e9 10.30e9 10.40e9 10.50e9 10.60e9 10.70e9 10.80e9 10.90e9 11.00e9 11.10e9 11.20e9 11.30e9 11.40e9 11.50e9 11.60e9 11.70e9 11.80e9 11.90e9 12.00e9
  alterparam fin=$f
  reset
  let tstep = 1/(50*$f)
  let tstop = 48/$f
  tran $&tstep $&tstop
  wrdata divider_{$f}.txt v(ckp) v(ckn) v(ip) v(in) v(qp) v(qn)
end
.endc

.end
