four-phase lane drive at 3.6 GHz, each lane buffer into its 100 fF sampler
.param fin={32*fref} famp=0.8 fbias=0.6

* supplies and bias
vdd vdd 0 {vdd}
vlane1 vdd vlane1 0
vlane2 vdd vlane2 0
vlane3 vdd vlane3 0
vlane4 vdd vlane4 0
xbias ib_vco ib_qdiv ib_cmli ib_cmlq ib_cp vdd 0 bias
xdvco ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xdcp ib_cp ib_cp 0 0 sg13_lv_nmos w=4u l=0.5u ng=2

* large clock like the tank swing, as in the quadrature bench, at 32 fref of the corner
vsrcp srcp 0 sin({fbias} {famp} {fin})
vsrcn srcn 0 sin({fbias} {-famp} {fin})
rsrcp srcp ckp 50
rsrcn srcn ckn 50
xpadp ckp 0 cap_cmim w=3.65u l=3.65u
xpadn ckn 0 cap_cmim w=3.65u l=3.65u

* divider, converters and phase buffers
xdiv ckp ckn ip in qp qn ib_qdiv vdd 0 qdiv
xcmli ip in ck0 ck180 ib_cmli vdd 0 cml2cmos
xcmlq qp qn ck90 ck270 ib_cmlq vdd 0 cml2cmos
xbufi ck0 ck180 ph0 ph180 tap0 tap180 vdd 0 phasepair
xbufq ck90 ck270 ph90 ph270 tap90 tap270 vdd 0 phasepair
xtspc tap0 tap90 tap180 tap270 fb vdd 0 tspc16

* spine and lanes
xlanes ph0 ph90 ph180 ph270
+ l1_0 l1_90 l1_180 l1_270
+ l2_0 l2_90 l2_180 l2_270
+ l3_0 l3_90 l3_180 l3_270
+ l4_0 l4_90 l4_180 l4_270
+ vlane1 vlane2 vlane3 vlane4 vdd 0 lanedrive

* samplers
xs1_0 l1_0 0 cap_cmim w=8.16u l=8.16u
xs1_90 l1_90 0 cap_cmim w=8.16u l=8.16u
xs1_180 l1_180 0 cap_cmim w=8.16u l=8.16u
xs1_270 l1_270 0 cap_cmim w=8.16u l=8.16u
xs2_0 l2_0 0 cap_cmim w=8.16u l=8.16u
xs2_90 l2_90 0 cap_cmim w=8.16u l=8.16u
xs2_180 l2_180 0 cap_cmim w=8.16u l=8.16u
xs2_270 l2_270 0 cap_cmim w=8.16u l=8.16u
xs3_0 l3_0 0 cap_cmim w=8.16u l=8.16u
xs3_90 l3_90 0 cap_cmim w=8.16u l=8.16u
xs3_180 l3_180 0 cap_cmim w=8.16u l=8.16u
xs3_270 l3_270 0 cap_cmim w=8.16u l=8.16u
xs4_0 l4_0 0 cap_cmim w=8.16u l=8.16u
xs4_90 l4_90 0 cap_cmim w=8.16u l=8.16u
xs4_180 l4_180 0 cap_cmim w=8.16u l=8.16u
xs4_270 l4_270 0 cap_cmim w=8.16u l=8.16u

* A noiseless deck holds the toggle loop at its balanced point, so one
* valid state is set on the latch outputs to start it.
.ic v(xdiv.mp)={vdd} v(xdiv.mn)={vdd-0.4} v(xdiv.sp)={vdd} v(xdiv.sn)={vdd-0.4}
.options method=trap rshunt=1e10

* wire capacitance scale of the corner, as cparasitic applies it
.meas tran wire_cap_scale param='cap_cpara'

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 120 input cycles at 50 steps a cycle at tt; the post script reads the last two
* 5-cycle windows of the 3.6 GHz phases and checks that they agree
tran 2.778p 16.667n
wrdata lanes.txt v(l1_0) v(l1_90) v(l1_180) v(l1_270) v(l2_0) v(l2_90) v(l2_180) v(l2_270) v(l3_0) v(l3_90) v(l3_180) v(l3_270) v(l4_0) v(l4_90) v(l4_180) v(l4_270) v(ip) v(in) i(vlane1) i(vlane2) i(vlane3) i(vlane4)
.endc

.end
