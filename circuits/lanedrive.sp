* four-phase drive to the receive lanes
.subckt lanedrive ck0 ck90 ck180 ck270
+ l1_0 l1_90 l1_180 l1_270
+ l2_0 l2_90 l2_180 l2_270
+ l3_0 l3_90 l3_180 l3_270
+ l4_0 l4_90 l4_180 l4_270
+ vlane1 vlane2 vlane3 vlane4 vdd vss

* spine drivers
* Each driver inverts, so the line fed from ck0 carries phase 180.
* Every driver is eight two-finger devices a side. The kit draws its length and width offsets
* once per instance, whatever its width, and the PMOS rising edge moves by about 2% for a 2 nm
* draw, so one 16-finger device would carry a single draw across all its fingers. We give each
* finger pair its own draw, which cuts the driver's share of the far lane's edge spread from
* 0.45 to 0.25 ps (note "lanedrive: quadrature and duty over mismatch").
* line 180, from ck0
xd180n1 d180 ck0 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2 ; 28 um in all for about 160 fF of line and four taps of 18 um of gate
xd180p1 d180 ck0 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2 ; P to N of the phase buffer's output stage, so the two rise-fall imbalances cancel
xd180n2 d180 ck0 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
xd180p2 d180 ck0 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
xd180n3 d180 ck0 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
xd180p3 d180 ck0 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
xd180n4 d180 ck0 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
xd180p4 d180 ck0 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
xd180n5 d180 ck0 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
xd180p5 d180 ck0 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
xd180n6 d180 ck0 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
xd180p6 d180 ck0 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
xd180n7 d180 ck0 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
xd180p7 d180 ck0 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
xd180n8 d180 ck0 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
xd180p8 d180 ck0 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2

* line 270, from ck90
xd270n1 d270 ck90 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
xd270p1 d270 ck90 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
xd270n2 d270 ck90 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
xd270p2 d270 ck90 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
xd270n3 d270 ck90 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
xd270p3 d270 ck90 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
xd270n4 d270 ck90 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
xd270p4 d270 ck90 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
xd270n5 d270 ck90 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
xd270p5 d270 ck90 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
xd270n6 d270 ck90 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
xd270p6 d270 ck90 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
xd270n7 d270 ck90 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
xd270p7 d270 ck90 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
xd270n8 d270 ck90 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
xd270p8 d270 ck90 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2

* line 0, from ck180
xd0n1 d0 ck180 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
xd0p1 d0 ck180 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
xd0n2 d0 ck180 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
xd0p2 d0 ck180 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
xd0n3 d0 ck180 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
xd0p3 d0 ck180 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
xd0n4 d0 ck180 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
xd0p4 d0 ck180 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
xd0n5 d0 ck180 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
xd0p5 d0 ck180 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
xd0n6 d0 ck180 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
xd0p6 d0 ck180 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
xd0n7 d0 ck180 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
xd0p7 d0 ck180 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
xd0n8 d0 ck180 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
xd0p8 d0 ck180 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2

* line 90, from ck270
xd90n1 d90 ck270 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
xd90p1 d90 ck270 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
xd90n2 d90 ck270 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
xd90p2 d90 ck270 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
xd90n3 d90 ck270 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
xd90p3 d90 ck270 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
xd90n4 d90 ck270 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
xd90p4 d90 ck270 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
xd90n5 d90 ck270 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
xd90p5 d90 ck270 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
xd90n6 d90 ck270 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
xd90p6 d90 ck270 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
xd90n7 d90 ck270 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
xd90p7 d90 ck270 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2
xd90n8 d90 ck270 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
xd90p8 d90 ck270 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2

* spine
* The drivers sit one lane pitch before lane 1, so the far lane hangs 600 um down each line.
* The four lines are alike and carry one tap a lane each.
xs1_0 d0 s1_0 vss spineseg
xs2_0 s1_0 s2_0 vss spineseg
xs3_0 s2_0 s3_0 vss spineseg
xs4_0 s3_0 s4_0 vss spineseg
xs1_90 d90 s1_90 vss spineseg
xs2_90 s1_90 s2_90 vss spineseg
xs3_90 s2_90 s3_90 vss spineseg
xs4_90 s3_90 s4_90 vss spineseg
xs1_180 d180 s1_180 vss spineseg
xs2_180 s1_180 s2_180 vss spineseg
xs3_180 s2_180 s3_180 vss spineseg
xs4_180 s3_180 s4_180 vss spineseg
xs1_270 d270 s1_270 vss spineseg
xs2_270 s1_270 s2_270 vss spineseg
xs3_270 s2_270 s3_270 vss spineseg
xs4_270 s3_270 s4_270 vss spineseg

* lane 1
xb1_i s1_0 s1_180 l1_0 l1_180 vlane1 vss lanebuf
xb1_q s1_90 s1_270 l1_90 l1_270 vlane1 vss lanebuf

* lane 2
xb2_i s2_0 s2_180 l2_0 l2_180 vlane2 vss lanebuf
xb2_q s2_90 s2_270 l2_90 l2_270 vlane2 vss lanebuf

* lane 3
xb3_i s3_0 s3_180 l3_0 l3_180 vlane3 vss lanebuf
xb3_q s3_90 s3_270 l3_90 l3_270 vlane3 vss lanebuf

* lane 4
xb4_i s4_0 s4_180 l4_0 l4_180 vlane4 vss lanebuf
xb4_q s4_90 s4_270 l4_90 l4_270 vlane4 vss lanebuf

.ends lanedrive
