* proportional charge pump, 0.5 to 3 mA in 32 geometric steps
.subckt cpp up upb dn dnb ip0 ip1 ip2 ip3 ip4 cp_en cal_up cal_dn out itrim ib vdd vss

* Ip = 10 x 50 uA x r^code with r = 6^(1/31), so every code step is 5.9%.
* Five cascaded mirrors each gain r^(2^k) when bit k is set. The extra
* segment of each output is switched at its drain, where a series switch only
* costs a few millivolts of its own Vds. Base and extra segments keep the same
* finger width so narrow-width effects cancel in the ratio.

* input diode
xin ib ib vss vss sg13_lv_nmos w=5u l=2u ng=16 ; long and narrow to stay out of weak inversion, where DIBL spoils the ratios

* bit 0, gain 1.0595
xs0base g1 ib vss vss sg13_lv_nmos w=5u l=2u ng=16
xs0step s0 ib vss vss sg13_lv_nmos w=0.355u l=2u ng=1 ; nominal 5u x (r - 1), widened for the lower Vds of the output
xs0sw g1 ip0 s0 vss sg13_lv_nmos w=2u l=0.13u ng=1
xd1 g1 g1 vdd vdd sg13_lv_pmos w=20u l=2u ng=8 ; up to 53 uA

* bit 1, gain 1.1225
xs1base g2 g1 vdd vdd sg13_lv_pmos w=20u l=2u ng=8
xs1step s1 g1 vdd vdd sg13_lv_pmos w=2.449u l=2u ng=1 ; 20u x (r^2 - 1)
xs1sw s1 ip1 g2 vss sg13_lv_nmos w=10u l=0.13u ng=2
xd2 g2 g2 vss vss sg13_lv_nmos w=5u l=2u ng=4 ; up to 60 uA

* bit 2, gain 1.2599
xs2base g3 g2 vss vss sg13_lv_nmos w=5u l=2u ng=4
xs2step s2 g2 vss vss sg13_lv_nmos w=1.395u l=2u ng=1 ; nominal 5u x (r^4 - 1), widened likewise
xs2sw g3 ip2 s2 vss sg13_lv_nmos w=4u l=0.13u ng=1
xd3 g3 g3 vdd vdd sg13_lv_pmos w=30u l=2u ng=6 ; up to 75 uA

* bit 3, gain 1.5874
xs3base g4 g3 vdd vdd sg13_lv_pmos w=30u l=2u ng=6
xs3step s3 g3 vdd vdd sg13_lv_pmos w=17.62u l=2u ng=4 ; 30u x (r^8 - 1)
xs3sw s3 ip3 g4 vss sg13_lv_nmos w=40u l=0.13u ng=8
xd4 g4 g4 vss vss sg13_lv_nmos w=6u l=2u ng=2 ; up to 119 uA

* bit 4, gain 2.5198
xs4base g5 g4 vss vss sg13_lv_nmos w=6u l=2u ng=2
xs4step s4 g4 vss vss sg13_lv_nmos w=9.58u l=2u ng=3 ; nominal 6u x (r^16 - 1), widened likewise
xs4sw g5 ip4 s4 vss sg13_lv_nmos w=16u l=0.13u ng=4

* output reference, Ip/10
xd5 g5 g5 vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 ; 50 to 300 uA, same density as the up source
xtrim itrim g5 vdd vdd sg13_lv_pmos w=5.75u l=0.5u ng=1 ; Ip/50 to the integral pump
xdnref g6 g5 vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
xd6 g6 g6 vss vss sg13_lv_nmos w=10u l=0.5u ng=2 ; same density as the down source

* enable
xeninvn enb cp_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xeninvp enb cp_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xentgpn gup cp_en g5 vss sg13_lv_nmos w=2u l=0.13u ng=1
xentgpp gup enb g5 vdd sg13_lv_pmos w=4u l=0.13u ng=1
xenoffp gup cp_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xentgnn gdn cp_en g6 vss sg13_lv_nmos w=2u l=0.13u ng=1
xentgnp gdn enb g6 vdd sg13_lv_pmos w=4u l=0.13u ng=1
xenoffn gdn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* up source and steering
xupsrc psrc gup vdd vdd sg13_lv_pmos w=300u l=0.5u ng=60 ; 3 mA at 0.2 V overdrive
xupon out upb psrc vdd sg13_lv_pmos w=120u l=0.13u ng=24
xupoff updump up psrc vdd sg13_lv_pmos w=120u l=0.13u ng=24
xupdump updump updump vss vss sg13_lv_nmos w=120u l=0.3u ng=24 ; sits near 0.6 V at 3 mA, like out

* down source and steering
xdnsrc nsrc gdn vss vss sg13_lv_nmos w=97.2u l=0.5u ng=20 ; 3 mA at 0.2 V overdrive, trimmed to the up source at 1.5 mA
xdnon out dn nsrc vss sg13_lv_nmos w=60u l=0.13u ng=12
xdnoff dndump dnb nsrc vss sg13_lv_nmos w=60u l=0.13u ng=12
xdndump dndump dndump vdd vdd sg13_lv_pmos w=160u l=0.3u ng=32 ; sits near 0.6 V at 3 mA, like out

* calibration sources, Ip/8
xcalinvn calupb cal_up vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xcalinvp calupb cal_up vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xcalupsrc pcal g5 vdd vdd sg13_lv_pmos w=37.5u l=0.5u ng=6 ; up source / 8
xcalupsw out calupb pcal vdd sg13_lv_pmos w=15u l=0.13u ng=3
xcaldnsrc ncal g6 vss vss sg13_lv_nmos w=12.5u l=0.5u ng=2 ; down source / 8
xcaldnsw out cal_dn ncal vss sg13_lv_nmos w=8u l=0.13u ng=2

* wire loads
xcwout out vss cparasitic c=20f
xcwpsrc psrc vss cparasitic c=10f
xcwnsrc nsrc vss cparasitic c=10f
.ends cpp
