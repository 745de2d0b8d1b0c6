* TSPC divide-by-16 with matched tap loads
.subckt tspc16 ck dum1 dum2 dum3 fb vdd vss

* stage 1
xs1_p1 s1_a s1_q vdd vdd sg13_lv_pmos w=1.6u l=0.13u ; first stage toggles to 4.3 GHz at ss
xs1_p2 s1_x ck s1_a vdd sg13_lv_pmos w=1.6u l=0.13u
xs1_n1 s1_x s1_q vss vss sg13_lv_nmos w=1u l=0.13u
xs1_p3 s1_y ck vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xs1_n2 s1_y s1_x s1_b vss sg13_lv_nmos w=1.6u l=0.13u ; evaluation stack
xs1_n3 s1_b ck vss vss sg13_lv_nmos w=1.6u l=0.13u
xs1_p4 s1_q s1_y vdd vdd sg13_lv_pmos w=2u l=0.13u ; pulls q up within half a period at ss
xs1_n4 s1_q ck s1_c vss sg13_lv_nmos w=1.2u l=0.13u
xs1_n5 s1_c s1_y vss vss sg13_lv_nmos w=1.2u l=0.13u
xi1_n c2 s1_q vss vss sg13_lv_nmos w=0.4u l=0.13u ; light load on the dynamic output
xi1_p c2 s1_q vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* stage 2
xs2_p1 s2_a s2_q vdd vdd sg13_lv_pmos w=0.8u l=0.13u ; half rate, smaller devices
xs2_p2 s2_x c2 s2_a vdd sg13_lv_pmos w=0.8u l=0.13u
xs2_n1 s2_x s2_q vss vss sg13_lv_nmos w=0.4u l=0.13u
xs2_p3 s2_y c2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xs2_n2 s2_y s2_x s2_b vss sg13_lv_nmos w=0.8u l=0.13u
xs2_n3 s2_b c2 vss vss sg13_lv_nmos w=0.8u l=0.13u
xs2_p4 s2_q s2_y vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xs2_n4 s2_q c2 s2_c vss sg13_lv_nmos w=0.8u l=0.13u
xs2_n5 s2_c s2_y vss vss sg13_lv_nmos w=0.8u l=0.13u
xi2_n c3 s2_q vss vss sg13_lv_nmos w=0.3u l=0.13u
xi2_p c3 s2_q vdd vdd sg13_lv_pmos w=0.45u l=0.13u

* stage 3
xs3_p1 s3_a s3_q vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; quarter rate and below
xs3_p2 s3_x c3 s3_a vdd sg13_lv_pmos w=0.5u l=0.13u
xs3_n1 s3_x s3_q vss vss sg13_lv_nmos w=0.3u l=0.13u
xs3_p3 s3_y c3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xs3_n2 s3_y s3_x s3_b vss sg13_lv_nmos w=0.5u l=0.13u
xs3_n3 s3_b c3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xs3_p4 s3_q s3_y vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xs3_n4 s3_q c3 s3_c vss sg13_lv_nmos w=0.5u l=0.13u
xs3_n5 s3_c s3_y vss vss sg13_lv_nmos w=0.5u l=0.13u
xi3_n c4 s3_q vss vss sg13_lv_nmos w=0.3u l=0.13u
xi3_p c4 s3_q vdd vdd sg13_lv_pmos w=0.45u l=0.13u

* stage 4
xs4_p1 s4_a s4_q vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xs4_p2 s4_x c4 s4_a vdd sg13_lv_pmos w=0.5u l=0.13u
xs4_n1 s4_x s4_q vss vss sg13_lv_nmos w=0.3u l=0.13u
xs4_p3 s4_y c4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xs4_n2 s4_y s4_x s4_b vss sg13_lv_nmos w=0.5u l=0.13u
xs4_n3 s4_b c4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xs4_p4 s4_q s4_y vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xs4_n4 s4_q c4 s4_c vss sg13_lv_nmos w=0.5u l=0.13u
xs4_n5 s4_c s4_y vss vss sg13_lv_nmos w=0.5u l=0.13u

* output driver
xo1_n fbb s4_q vss vss sg13_lv_nmos w=0.4u l=0.13u ; light load on the dynamic output
xo1_p fbb s4_q vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xo2_n fb fbb vss vss sg13_lv_nmos w=1.2u l=0.13u ; flip-flop clocks and wire
xo2_p fb fbb vdd vdd sg13_lv_pmos w=1.8u l=0.13u

* tap dummies
* Full copies of stage 1 toggle on dum1..3, so every tap sees the same Miller load as ck.
xd1_p1 d1_a d1_q vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xd1_p2 d1_x dum1 d1_a vdd sg13_lv_pmos w=1.6u l=0.13u
xd1_n1 d1_x d1_q vss vss sg13_lv_nmos w=1u l=0.13u
xd1_p3 d1_y dum1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xd1_n2 d1_y d1_x d1_b vss sg13_lv_nmos w=1.6u l=0.13u
xd1_n3 d1_b dum1 vss vss sg13_lv_nmos w=1.6u l=0.13u
xd1_p4 d1_q d1_y vdd vdd sg13_lv_pmos w=2u l=0.13u
xd1_n4 d1_q dum1 d1_c vss sg13_lv_nmos w=1.2u l=0.13u
xd1_n5 d1_c d1_y vss vss sg13_lv_nmos w=1.2u l=0.13u
xdi1_n d1_o d1_q vss vss sg13_lv_nmos w=0.4u l=0.13u ; same load as i1
xdi1_p d1_o d1_q vdd vdd sg13_lv_pmos w=0.6u l=0.13u

xd2_p1 d2_a d2_q vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xd2_p2 d2_x dum2 d2_a vdd sg13_lv_pmos w=1.6u l=0.13u
xd2_n1 d2_x d2_q vss vss sg13_lv_nmos w=1u l=0.13u
xd2_p3 d2_y dum2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xd2_n2 d2_y d2_x d2_b vss sg13_lv_nmos w=1.6u l=0.13u
xd2_n3 d2_b dum2 vss vss sg13_lv_nmos w=1.6u l=0.13u
xd2_p4 d2_q d2_y vdd vdd sg13_lv_pmos w=2u l=0.13u
xd2_n4 d2_q dum2 d2_c vss sg13_lv_nmos w=1.2u l=0.13u
xd2_n5 d2_c d2_y vss vss sg13_lv_nmos w=1.2u l=0.13u
xdi2_n d2_o d2_q vss vss sg13_lv_nmos w=0.4u l=0.13u
xdi2_p d2_o d2_q vdd vdd sg13_lv_pmos w=0.6u l=0.13u

xd3_p1 d3_a d3_q vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xd3_p2 d3_x dum3 d3_a vdd sg13_lv_pmos w=1.6u l=0.13u
xd3_n1 d3_x d3_q vss vss sg13_lv_nmos w=1u l=0.13u
xd3_p3 d3_y dum3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xd3_n2 d3_y d3_x d3_b vss sg13_lv_nmos w=1.6u l=0.13u
xd3_n3 d3_b dum3 vss vss sg13_lv_nmos w=1.6u l=0.13u
xd3_p4 d3_q d3_y vdd vdd sg13_lv_pmos w=2u l=0.13u
xd3_n4 d3_q dum3 d3_c vss sg13_lv_nmos w=1.2u l=0.13u
xd3_n5 d3_c d3_y vss vss sg13_lv_nmos w=1.2u l=0.13u
xdi3_n d3_o d3_q vss vss sg13_lv_nmos w=0.4u l=0.13u
xdi3_p d3_o d3_q vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* wire estimate
xc_ck ck vss cparasitic c=3f
xc_dum1 dum1 vss cparasitic c=3f
xc_dum2 dum2 vss cparasitic c=3f
xc_dum3 dum3 vss cparasitic c=3f
xc_c2 c2 vss cparasitic c=1f
xc_c3 c3 vss cparasitic c=1f
xc_c4 c4 vss cparasitic c=1f
xc_fb fb vss cparasitic c=10f

.ends tspc16
