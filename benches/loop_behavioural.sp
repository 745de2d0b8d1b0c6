* akaquadclock loop on behavioural blocks, first-cut budget values at tt
.param fref=225e6 kvi=600e6 kvp=300e6 ip=1.5m ii={ip/50} rp=1.5k cp=5p ci=12p
.param vcm=0.6 vi0=0.6 fvco0=7.2e9 ndiv=32 delay=4.21n

* reference leading the first feedback edge by about 200 ps
vref refa 0 pulse(0 1 {delay} 60p 60p {0.5/fref-60p} {1/fref})
aref [refa] [refd] bridge_in
.model bridge_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)

* oscillator and divide-by-32 as one controlled oscillator
bctl control 0 v = v(vtune_i) + kvp/kvi*(v(vtune_p) - vcm)
aosc control fbd oscillator
.model oscillator d_osc(cntl_array=[0 1.2]
+ freq_array=[{(fvco0 - kvi*vi0)/ndiv} {(fvco0 + kvi*(1.2 - vi0))/ndiv}]
+ duty_cycle=0.5 init_phase=180 rise_delay=1e-12 fall_delay=1e-12)

* tri-state detector with a 300 ps reset path
apullup one pullup
.model pullup d_pullup
aup one refd null reset up upb flop
adn one fbd null reset dn dnb flop
.model flop d_dff(clk_delay=50e-12 set_delay=50e-12 reset_delay=50e-12 rise_delay=1e-12 fall_delay=1e-12)
aand [up dn] reset gate
.model gate d_and(rise_delay=300e-12 fall_delay=50e-12)
aout [up dn refd fbd] [upa dna refo fbo] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high=1 t_rise=10e-12 t_fall=10e-12)

* pumps and filter
bpump 0 vtune_p i = ip*(v(upa) - v(dna))
bint 0 vtune_i i = ii*(v(upa) - v(dna))
rp vtune_p vcm {rp}
vvcm vcm 0 {vcm}
cp vtune_p 0 {cp}
ci vtune_i 0 {ci}

.ic v(vtune_i)={vi0} v(vtune_p)={vcm}
.options method=trap
.tran 10p 1.5u uic
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata loop_behavioural.txt v(refo) v(fbo) v(vtune_i) v(vtune_p)
.endc
.end
