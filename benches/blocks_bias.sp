bias start-up from a supply ramp and output currents into diode loads
.param ramp=2u

vdd vdd 0 pwl(0 0 {ramp} {vdd})
xbias o_vco o_qdiv o_cmli o_cmlq o_cp vdd 0 bias

* consumer diode loads
vm_vco o_vco d_vco 0
xd_vco d_vco d_vco 0 0 sg13_lv_nmos w=2u l=0.5u
vm_qdiv o_qdiv d_qdiv 0
xd_qdiv d_qdiv d_qdiv 0 0 sg13_lv_nmos w=2u l=0.5u
vm_cmli o_cmli d_cmli 0
xd_cmli d_cmli d_cmli 0 0 sg13_lv_nmos w=2u l=0.5u
vm_cmlq o_cmlq d_cmlq 0
xd_cmlq d_cmlq d_cmlq 0 0 sg13_lv_nmos w=2u l=0.5u
vm_cp o_cp d_cp 0
xd_cp d_cp d_cp 0 0 sg13_lv_nmos w=2u l=0.5u

* output compliance
vdd2 vdd2 0 {vdd}
xcomp c_vco c_qdiv c_cmli c_cmlq c_cp vdd2 0 bias
vm_comp c_vco vload 0
vload vload 0 0.5
vcomp c_qdiv 0 0.5
vcomp2 c_cmli 0 0.5
vcomp3 c_cmlq 0 0.5
vcomp4 c_cp 0 0.5

.options method=trap
.control
dc vload 0.3 0.8 0.1
print i(vm_comp)
foreach r 20n 2u 20u
  alterparam ramp=$r
  reset
  tran 1n 40u uic
  meas tran ib_vco find i(vm_vco) at=39u
  meas tran ib_qdiv find i(vm_qdiv) at=39u
  meas tran ib_cp find i(vm_cp) at=39u
  meas tran vgs_load find v(d_vco) at=39u
  meas tran su_final find v(xbias.su) at=39u
  meas tran idd find i(vdd) at=39u
  let pwr = -idd * v(vdd)[length(v(vdd))-1]
  print $r pwr
end
.endc
.end
