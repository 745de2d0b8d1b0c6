divide-by-4 prescaler on the feedback clock
.param ffb=225e6 tedge=60p

vdd vdd 0 {vdd}
vdd_presc vdd_presc 0 {vdd}
vfb src 0 pulse(0 {vdd} 1n {tedge} {tedge} {0.5/ffb-tedge} {1/ffb})
rsrc src fb 50
xpresc fb fb4 vdd_presc 0 presc4

* load, a logic counter flip-flop and its wire
xcount_ff q qn fb4 vdd vdd vdd 0 sg13g2_dfrbp_1
xc_fb4 fb4 0 cparasitic c=20f

.options method=trap
.control
foreach f 225e6 500e6 1e9 1.5e9
  alterparam ffb=$f
  reset
  let tstep = 1/$f/50
  let tstop = 80/$f
  let tmeas = 40/$f
  tran $&tstep $&tstop
  meas tran fb_period trig v(fb) val=0.6 td=$&tmeas rise=1 targ v(fb) val=0.6 td=$&tmeas rise=5
  meas tran fb4_period trig v(fb4) val=0.6 td=$&tmeas rise=1 targ v(fb4) val=0.6 td=$&tmeas rise=2
  meas tran t_fb4 when v(fb4)=0.5 rise=1 td=$&tmeas
  meas tran ipresc avg i(vdd_presc) from=$&tmeas to=$&tstop
  let ffb_mhz = $f/1e6
  let ratio = fb4_period/(fb_period/4)
  let power_mw = -ipresc*v(vdd_presc)[0]*1e3
  let since_edge = t_fb4 - 1n - 0.5*60p
  let delay_fb4_ps = (since_edge - floor(since_edge*$f)/$f)*1e12
  print ffb_mhz ratio power_mw delay_fb4_ps
end
.endc
.end
