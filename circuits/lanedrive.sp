* four-phase drive to the receive lanes
.subckt lanedrive ck0 ck90 ck180 ck270
+ l1_0 l1_90 l1_180 l1_270
+ l2_0 l2_90 l2_180 l2_270
+ l3_0 l3_90 l3_180 l3_270
+ l4_0 l4_90 l4_180 l4_270
+ vlane1 vlane2 vlane3 vlane4 vdd vss

* spine drivers
* Each driver inverts, so the line fed from ck0 carries phase 180. The phase buffers hold their
* own outputs at 50%, so the driver is centred on its own and not on the stage before it.
xd180n d180 ck0 vss vss sg13_lv_nmos w=24u l=0.13u ng=8 ; 1.5 times the phase buffer's output stage for about 210 fF of line and taps
xd180p d180 ck0 vdd vdd sg13_lv_pmos w=44u l=0.13u ng=8 ; line within 48.2 to 49.7% at every corner behind a 50% input
xd270n d270 ck90 vss vss sg13_lv_nmos w=24u l=0.13u ng=8 ; matches xd180n
xd270p d270 ck90 vdd vdd sg13_lv_pmos w=44u l=0.13u ng=8 ; matches xd180p
xd0n d0 ck180 vss vss sg13_lv_nmos w=24u l=0.13u ng=8 ; matches xd180n
xd0p d0 ck180 vdd vdd sg13_lv_pmos w=44u l=0.13u ng=8 ; matches xd180p
xd90n d90 ck270 vss vss sg13_lv_nmos w=24u l=0.13u ng=8 ; matches xd180n
xd90p d90 ck270 vdd vdd sg13_lv_pmos w=44u l=0.13u ng=8 ; matches xd180p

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
