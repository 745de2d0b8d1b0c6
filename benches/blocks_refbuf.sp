reference buffer driving the detector flip-flop and ctrl_clk
.param fref_in=225e6 tedge=60p

vdd vdd 0 {vdd}
vdd_buf vdd_buf 0 {vdd}
vref src 0 pulse(0 {vdd} 1n {tedge} {tedge} {0.5/fref_in-tedge} {1/fref_in})
rsrc src ref 50
xbuf ref refo ctrl_clk vdd_buf 0 refbuf

* loads, the detector flip-flop and a logic clock input
xpfd_ff q1 qn1 refo vdd vdd vdd 0 sg13g2_dfrbp_1
xlogic_ff q2 qn2 ctrl_clk vdd vdd vdd 0 sg13g2_dfrbp_1
xc_refo refo 0 cparasitic c=10f
xc_ctrl ctrl_clk 0 cparasitic c=20f

.options method=trap
.control
foreach f 220e6 230e6
  alterparam fref_in=$f
  reset
  tran 20p 60n
  meas tran t_refo when v(refo)=0.5 rise=1 td=30n
  meas tran refo_period trig v(refo) val=0.6 td=30n rise=1 targ v(refo) val=0.6 td=30n rise=2
  meas tran ctrl_period trig v(ctrl_clk) val=0.6 td=30n rise=1 targ v(ctrl_clk) val=0.6 td=30n rise=2
  meas tran ibuf avg i(vdd_buf) from=20n to=60n
  let fref_mhz = $f/1e6
  let ctrl_ratio = ctrl_period/refo_period
  let power_mw = -ibuf*v(vdd_buf)[0]*1e3
  let since_edge = t_refo - 1n - 0.5*60p
  let delay_refo_ps = (since_edge - floor(since_edge*$f)/$f)*1e12
  print fref_mhz ctrl_ratio power_mw delay_refo_ps
end
.endc
.end
