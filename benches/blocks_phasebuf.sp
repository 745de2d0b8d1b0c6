phase buffer pair at 3.6 GHz, each output into a 100 fF sampler
.param fck=3.6e9 tedge=40p
.param vmid={vdd/2} vlow={0.2*vdd} vhigh={0.8*vdd}

vdd vdd 0 {vdd}
vck src 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fck-tedge} {1/fck})
vckb srcb 0 pulse({vdd} 0 0 {tedge} {tedge} {0.5/fck-tedge} {1/fck})
rsrc src in 50
rsrcb srcb inb 50
xbuf in inb out outb tap tapb vdd 0 phasepair
xsampler out 0 cap_cmim w=8.16u l=8.16u
xsamplerb outb 0 cap_cmim w=8.16u l=8.16u

* tap loads, a TSPC first stage clock input on each tap
xtl_p1 tl_a 0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xtl_p2 tl_b tap tl_a vdd sg13_lv_pmos w=1.5u l=0.13u
xtl_n2 tl_b 0 0 0 sg13_lv_nmos w=1u l=0.13u
xtl_n3 tl_c tap 0 0 sg13_lv_nmos w=1u l=0.13u
xtl_n4 tl_d tap tl_c 0 sg13_lv_nmos w=1u l=0.13u
xtlb_p1 tlb_a 0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xtlb_p2 tlb_b tapb tlb_a vdd sg13_lv_pmos w=1.5u l=0.13u
xtlb_n2 tlb_b 0 0 0 sg13_lv_nmos w=1u l=0.13u
xtlb_n3 tlb_c tapb 0 0 sg13_lv_nmos w=1u l=0.13u
xtlb_n4 tlb_d tapb tlb_c 0 sg13_lv_nmos w=1u l=0.13u

.options method=trap
.tran 2.5p 5n

.meas tran delay_rise trig v(in) val=vmid rise=10 targ v(out) val=vmid rise=10
.meas tran delay_fall trig v(in) val=vmid fall=10 targ v(out) val=vmid fall=10
.meas tran out_rise_2080 trig v(out) val=vlow rise=10 targ v(out) val=vhigh rise=10
.meas tran out_fall_8020 trig v(out) val=vhigh fall=10 targ v(out) val=vlow fall=10
.meas tran tap_rise_2080 trig v(tap) val=vlow rise=10 targ v(tap) val=vhigh rise=10
.meas tran out_high trig v(out) val=vmid rise=10 targ v(out) val=vmid fall=10
.meas tran in_high trig v(in) val=vmid rise=10 targ v(in) val=vmid fall=10
.meas tran period trig v(out) val=vmid rise=10 targ v(out) val=vmid rise=11
.meas tran out_min min v(out) from=2.5n to=5n
.meas tran out_max max v(out) from=2.5n to=5n
.meas tran idd avg i(vdd) from=2.5n to=4.7222n
.meas tran duty_pct param='100*out_high/period'
.meas tran power_mw param='-idd*vdd*1e3'
.end
