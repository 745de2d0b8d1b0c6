TSPC divide-by-16 clocked from the phase-0 tap over a clock frequency sweep
.param fck=3.6e9 tedge=40p

vdd vdd 0 {vdd}
vdd_div vdd_div 0 {vdd}

* four phases through their buffers
v0 s0 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fck-tedge} {1/fck})
v90 s90 0 pulse(0 {vdd} {0.25/fck} {tedge} {tedge} {0.5/fck-tedge} {1/fck})
v180 s180 0 pulse(0 {vdd} {0.5/fck} {tedge} {tedge} {0.5/fck-tedge} {1/fck})
v270 s270 0 pulse(0 {vdd} {0.75/fck} {tedge} {tedge} {0.5/fck-tedge} {1/fck})
r0 s0 i0 50
r90 s90 i90 50
r180 s180 i180 50
r270 s270 i270 50
xbi i0 i180 ck0 ck180 tap0 tap180 vdd 0 phasepair
xbq i90 i270 ck90 ck270 tap90 tap270 vdd 0 phasepair
xl0 ck0 0 cap_cmim w=8.16u l=8.16u
xl90 ck90 0 cap_cmim w=8.16u l=8.16u
xl180 ck180 0 cap_cmim w=8.16u l=8.16u
xl270 ck270 0 cap_cmim w=8.16u l=8.16u

xdiv tap0 tap90 tap180 tap270 fb vdd_div 0 tspc16

* fb loads, the detector flip-flop and the prescaler
xpfd_ff q1 qn1 fb vdd vdd vdd 0 sg13g2_dfrbp_1
xpresc fb fb4 vdd 0 presc4

.options method=trap
.control
set wr_singlescale
set wr_vecnames
foreach f 0.25e9 0.5e9 1e9 2e9 3e9 3.6e9 3.9e9 4.3e9 4.8e9 5.4e9 6e9 6.6e9
  alterparam fck=$f
  reset
  let tstep = 1/$f/50
  let tstop = 200/$f
  tran $&tstep $&tstop uic
  meas tran idiv avg i(vdd_div) from=$&tstop*0.5 to=$&tstop
  let fck_ghz = $f/1e9
  let div_power_mw = -idiv*v(vdd_div)[0]*1e3
  print fck_ghz div_power_mw
  wrdata tspc_$f v(tap0) v(xdiv.c2) v(xdiv.c3) v(xdiv.c4) v(fb) v(tap90)
end
.endc
.end
