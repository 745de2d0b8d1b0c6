akaquadclock vco tuning curves, loaded by the quadrature divider

* supplies
vdd vdd 0 {vdd}
vddvco vddvco 0 {vdd}

* bias, unused outputs into consumer-like diodes
xbias ib_vco ib_qdiv ib_cmli ib_cmlq ib_cp vdd 0 bias
xdcmli ib_cmli ib_cmli 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xdcmlq ib_cmlq ib_cmlq 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xdcp ib_cp ib_cp 0 0 sg13_lv_nmos w=4u l=0.5u ng=2

* oscillator and coil
xcoil outp outn 0 coil
xvco outp outn vtune_i vtune_p band0 band1 band2 ib_vco vddvco 0 vco

* next stage
xqdiv outp outn ip in qp qn ib_qdiv vdd 0 qdiv

* band code and tuning voltages
.param band=3 vti=0.6 vtp=0.6
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}
vvti vtune_i 0 {vti}
vvtp vtune_p 0 {vtp}

* start-up kick
* The tank starts 20 mV out of balance, because a noiseless run would stay on the symmetric DC
* point. The kick is small so that a weak start shows up as a low swing.
.ic v(outp)={0.5*vdd+0.01} v(outn)={0.5*vdd-0.01}

.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run length in cycles
* The AC-coupled gates in the vco settle with a time constant near 4 ns after start-up, so
* each run is 160 cycles and the figures come from the last 40.
let fast = 8.4e9
let slow = 6.3e9
let cycles = 160
let tstep = 1/(50*fast)
let tstop = cycles/slow
let tsave = 120/slow

* tuning curves
foreach b 0 1 2 3 4 5 6 7
  foreach v 0.3 0.45 0.6 0.75 0.9
    alterparam band = $b
    alterparam vti = $v
    reset
    tran $&tstep $&tstop $&tsave $&tstep
    wrdata vco_b{$b}_v{$v}.txt v(outp) v(outn) i(vddvco)
  end
end

* proportional varactor in band 3
alterparam band = 3
alterparam vti = 0.6
foreach v 0.4 0.8
  alterparam vtp = $v
  reset
  tran $&tstep $&tstop $&tsave $&tstep
  wrdata vco_p{$v}.txt v(outp) v(outn) i(vddvco)
end

.endc

.end
