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
* Each source is a stack of unit-length devices with its own diode stack of the
* same devices, fed with Ip/60. The stacks run at a half and a third of the
* density of the up and down sources. At the top code at ff, 125 C and 1.26 V
* their gates then sit 0.14 and 0.19 V nearer the rails than g5 and g6, and
* the currents hold within 2% while vtune_p moves 0.23 V either way from its
* rest. Copied from g5 and g6 directly, they ran out of Vds there.
xcalinvn calupb cal_up vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; logic inverter
xcalinvp calupb cal_up vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; logic inverter
xcalrefn1 gcalp g6 cref1 vss sg13_lv_nmos w=5u l=0.5u ng=1 ; three in series, one finger of g6's two, give Ip/60
xcalrefn2 cref1 g6 cref2 vss sg13_lv_nmos w=5u l=0.5u ng=1 ; one of three
xcalrefn3 cref2 g6 vss vss sg13_lv_nmos w=5u l=0.5u ng=1 ; one of three
xcalupd1 gcalp gcalp calupd1 vdd sg13_lv_pmos w=60u l=0.5u ng=12 ; diode, six in series at the up stack density
xcalupd2 calupd1 gcalp calupd2 vdd sg13_lv_pmos w=60u l=0.5u ng=12 ; one of six
xcalupd3 calupd2 gcalp calupd3 vdd sg13_lv_pmos w=60u l=0.5u ng=12 ; one of six
xcalupd4 calupd3 gcalp calupd4 vdd sg13_lv_pmos w=60u l=0.5u ng=12 ; one of six
xcalupd5 calupd4 gcalp calupd5 vdd sg13_lv_pmos w=60u l=0.5u ng=12 ; one of six
xcalupd6 calupd5 gcalp vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12 ; one of six
xcalup1 pcal gcalp calup1 vdd sg13_lv_pmos w=140u l=0.5u ng=28 ; 28 against 12 fingers sets Ip/24 as measured at code 19 at tt
xcalup2 calup1 gcalp calup2 vdd sg13_lv_pmos w=140u l=0.5u ng=28 ; one of six
xcalup3 calup2 gcalp calup3 vdd sg13_lv_pmos w=140u l=0.5u ng=28 ; one of six
xcalup4 calup3 gcalp calup4 vdd sg13_lv_pmos w=140u l=0.5u ng=28 ; one of six
xcalup5 calup4 gcalp calup5 vdd sg13_lv_pmos w=140u l=0.5u ng=28 ; one of six
xcalup6 calup5 gcalp vdd vdd sg13_lv_pmos w=140u l=0.5u ng=28 ; one of six
xcalupsw out calupb pcal vdd sg13_lv_pmos w=30u l=0.13u ng=6 ; drops 35 mV at the top code at ff, 125 C and 1.26 V
xcalrefp gcaln g5 vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ; one finger of g5's six, Ip/60
xcaldnd1 gcaln gcaln caldnd1 vss sg13_lv_nmos w=40u l=0.5u ng=8 ; diode, eight in series at the down stack density
xcaldnd2 caldnd1 gcaln caldnd2 vss sg13_lv_nmos w=40u l=0.5u ng=8 ; one of eight
xcaldnd3 caldnd2 gcaln caldnd3 vss sg13_lv_nmos w=40u l=0.5u ng=8 ; one of eight
xcaldnd4 caldnd3 gcaln caldnd4 vss sg13_lv_nmos w=40u l=0.5u ng=8 ; one of eight
xcaldnd5 caldnd4 gcaln caldnd5 vss sg13_lv_nmos w=40u l=0.5u ng=8 ; one of eight
xcaldnd6 caldnd5 gcaln caldnd6 vss sg13_lv_nmos w=40u l=0.5u ng=8 ; one of eight
xcaldnd7 caldnd6 gcaln caldnd7 vss sg13_lv_nmos w=40u l=0.5u ng=8 ; one of eight
xcaldnd8 caldnd7 gcaln vss vss sg13_lv_nmos w=40u l=0.5u ng=8 ; one of eight
xcaldn1 ncal gcaln caldn1 vss sg13_lv_nmos w=95u l=0.5u ng=19 ; 19 against 8 fingers sets Ip/24 as measured at code 19 at tt
xcaldn2 caldn1 gcaln caldn2 vss sg13_lv_nmos w=95u l=0.5u ng=19 ; one of eight
xcaldn3 caldn2 gcaln caldn3 vss sg13_lv_nmos w=95u l=0.5u ng=19 ; one of eight
xcaldn4 caldn3 gcaln caldn4 vss sg13_lv_nmos w=95u l=0.5u ng=19 ; one of eight
xcaldn5 caldn4 gcaln caldn5 vss sg13_lv_nmos w=95u l=0.5u ng=19 ; one of eight
xcaldn6 caldn5 gcaln caldn6 vss sg13_lv_nmos w=95u l=0.5u ng=19 ; one of eight
xcaldn7 caldn6 gcaln caldn7 vss sg13_lv_nmos w=95u l=0.5u ng=19 ; one of eight
xcaldn8 caldn7 gcaln vss vss sg13_lv_nmos w=95u l=0.5u ng=19 ; one of eight

* down calibration cascode
* The down switch is driven to vcasn instead of vdd, so it works as a cascode
* on the stack. vcasn is the Vgs of eleven unit devices in series on their own
* Ip/60, which rises with code, process and temperature as the stack's need
* for Vds does. Eight levels in the down stack, against six on the up side,
* give it the output resistance that the cascode cannot add once vtune_p
* falls far enough to put the cascode in triode.
xcaldnsw out caldngate ncal vss sg13_lv_nmos w=80u l=0.13u ng=16 ; wide for a small Vgs as a cascode
xcalbiasp vcasn g5 vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ; Ip/60
xcalbiasn1 vcasn vcasn nb1 vss sg13_lv_nmos w=5u l=0.5u ng=1 ; eleven in series, about ten times the down stack density
xcalbiasn2 nb1 vcasn nb2 vss sg13_lv_nmos w=5u l=0.5u ng=1 ; one of eleven
xcalbiasn3 nb2 vcasn nb3 vss sg13_lv_nmos w=5u l=0.5u ng=1 ; one of eleven
xcalbiasn4 nb3 vcasn nb4 vss sg13_lv_nmos w=5u l=0.5u ng=1 ; one of eleven
xcalbiasn5 nb4 vcasn nb5 vss sg13_lv_nmos w=5u l=0.5u ng=1 ; one of eleven
xcalbiasn6 nb5 vcasn nb6 vss sg13_lv_nmos w=5u l=0.5u ng=1 ; one of eleven
xcalbiasn7 nb6 vcasn nb7 vss sg13_lv_nmos w=5u l=0.5u ng=1 ; one of eleven
xcalbiasn8 nb7 vcasn nb8 vss sg13_lv_nmos w=5u l=0.5u ng=1 ; one of eleven
xcalbiasn9 nb8 vcasn nb9 vss sg13_lv_nmos w=5u l=0.5u ng=1 ; one of eleven
xcalbiasn10 nb9 vcasn nb10 vss sg13_lv_nmos w=5u l=0.5u ng=1 ; one of eleven
xcalbiasn11 nb10 vcasn vss vss sg13_lv_nmos w=5u l=0.5u ng=1 ; one of eleven
xcaldninvn caldnb cal_dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; logic inverter
xcaldninvp caldnb cal_dn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; logic inverter
xcaldntgn caldngate cal_dn vcasn vss sg13_lv_nmos w=1u l=0.13u ng=1 ; passes vcasn, static
xcaldntgp caldngate caldnb vcasn vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; passes vcasn, static
xcaldnoff caldngate caldnb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; holds the cascode off

* wire loads
xcwout out vss cparasitic c=20f
xcwpsrc psrc vss cparasitic c=10f
xcwnsrc nsrc vss cparasitic c=10f
.ends cpp
