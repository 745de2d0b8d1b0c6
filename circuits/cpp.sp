* proportional charge pump, 0.5 to 3 mA in 32 geometric steps
.subckt cpp up upb dn dnb ip0 ip1 ip2 ip3 ip4 cal_up cal_dn out itrim ib vdd vss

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
xtrim itrim g5 vdd vdd sg13_lv_pmos w=2.77u l=0.5u ng=1 ; Ip/100 to the integral pump
xdnref g6 g5 vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6
xd6 g6 g6 vss vss sg13_lv_nmos w=10u l=0.5u ng=2 ; same density as the down source

* gate isolation
* The sources stay biased while the loop is open and their current goes to the
* dumps, so closing the loop does not kick vtune_p while their gates settle.
* Always-on transmission gates keep the switching kick of the source drains off
* the mirror nodes, which also feed the down source and the integral pump.
xisopn gup vdd g5 vss sg13_lv_nmos w=2u l=0.13u ng=1
xisopp gup vss g5 vdd sg13_lv_pmos w=4u l=0.13u ng=1
xisonn gdn vdd g6 vss sg13_lv_nmos w=2u l=0.13u ng=1
xisonp gdn vss g6 vdd sg13_lv_pmos w=4u l=0.13u ng=1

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

* calibration sources, Ip/24
* Each source is a stack of six unit-length devices, so it copies the
* reference at 1/6 of a finger per finger and keeps its current within 2%
* while vtune_p moves about 0.2 V either way from its rest.
xcalinvn calupb cal_up vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xcalinvp calupb cal_up vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xcalup1 pcal1 g5 vdd vdd sg13_lv_pmos w=75u l=0.5u ng=15 ; 15 fingers / 6 in series / 60 fingers of the up source
xcalup2 pcal2 g5 pcal1 vdd sg13_lv_pmos w=75u l=0.5u ng=15
xcalup3 pcal3 g5 pcal2 vdd sg13_lv_pmos w=75u l=0.5u ng=15
xcalup4 pcal4 g5 pcal3 vdd sg13_lv_pmos w=75u l=0.5u ng=15
xcalup5 pcal5 g5 pcal4 vdd sg13_lv_pmos w=75u l=0.5u ng=15
xcalup6 pcal g5 pcal5 vdd sg13_lv_pmos w=75u l=0.5u ng=15
xcalupsw out calupb pcal vdd sg13_lv_pmos w=30u l=0.13u ng=6 ; drops 38 mV at the top code at ff, 125 C and 1.14 V
xcaldn1 ncal1 g6 vss vss sg13_lv_nmos w=25u l=0.5u ng=5 ; 5 fingers / 6 in series / 20 fingers of the down source
xcaldn2 ncal2 g6 ncal1 vss sg13_lv_nmos w=25u l=0.5u ng=5
xcaldn3 ncal3 g6 ncal2 vss sg13_lv_nmos w=25u l=0.5u ng=5
xcaldn4 ncal4 g6 ncal3 vss sg13_lv_nmos w=25u l=0.5u ng=5
xcaldn5 ncal5 g6 ncal4 vss sg13_lv_nmos w=25u l=0.5u ng=5
xcaldn6 ncal g6 ncal5 vss sg13_lv_nmos w=25u l=0.5u ng=5

* down calibration cascode
* The down switch is driven to vcasn instead of vdd, so it works as a cascode
* and holds the stack at 0.22 to 0.49 V at the top code over the corners.
* vcasn is the Vgs of a diode-connected stack of the same unit devices as the
* down stack at nearly four times its current density, so it follows the stack's
* overdrive over code, process and temperature. A single long diode rose too
* far at ff and 125 C and left the cascode in triode there.
xcaldnsw out caldngate ncal vss sg13_lv_nmos w=80u l=0.13u ng=16
xcalbiasp vcasn g5 vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ; Ip/60
xcalbiasn1 vcasn vcasn nb1 vss sg13_lv_nmos w=5u l=0.5u ng=1 ; eleven in series
xcalbiasn2 nb1 vcasn nb2 vss sg13_lv_nmos w=5u l=0.5u ng=1
xcalbiasn3 nb2 vcasn nb3 vss sg13_lv_nmos w=5u l=0.5u ng=1
xcalbiasn4 nb3 vcasn nb4 vss sg13_lv_nmos w=5u l=0.5u ng=1
xcalbiasn5 nb4 vcasn nb5 vss sg13_lv_nmos w=5u l=0.5u ng=1
xcalbiasn6 nb5 vcasn nb6 vss sg13_lv_nmos w=5u l=0.5u ng=1
xcalbiasn7 nb6 vcasn nb7 vss sg13_lv_nmos w=5u l=0.5u ng=1
xcalbiasn8 nb7 vcasn nb8 vss sg13_lv_nmos w=5u l=0.5u ng=1
xcalbiasn9 nb8 vcasn nb9 vss sg13_lv_nmos w=5u l=0.5u ng=1
xcalbiasn10 nb9 vcasn nb10 vss sg13_lv_nmos w=5u l=0.5u ng=1
xcalbiasn11 nb10 vcasn vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xcaldninvn caldnb cal_dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xcaldninvp caldnb cal_dn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xcaldntgn caldngate cal_dn vcasn vss sg13_lv_nmos w=1u l=0.13u ng=1
xcaldntgp caldngate caldnb vcasn vdd sg13_lv_pmos w=2u l=0.13u ng=1
xcaldnoff caldngate caldnb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* wire loads
xcwout out vss cparasitic c=20f
xcwpsrc psrc vss cparasitic c=10f
xcwnsrc nsrc vss cparasitic c=10f
.ends cpp
