* proportional charge pump, 0.5 to 3 mA in 32 geometric steps
.subckt cpp up upb dn dnb ip0 ip1 ip2 ip3 ip4 cal_up cal_dn out itrim ib vdd vss

* Ip = 10 x 50 uA x r^code with r = 6^(1/31), so every code step is 5.9%.
* Five cascaded mirrors each gain r^(2^k) when bit k is set. The extra
* segment of each output shares the drain of its base segment and is switched
* at its gate, where a transmission gate passes the mirror's gate line and a
* small device holds it at the rail while the bit is clear. No switch sits in
* the current path, so every output keeps its Vds at 1.14 V and 125 C.
* Every chain device is 4 um long and in strong inversion, with fingers near
* 4 um wide, so the ratios hold from ss to ff. Each extra segment is drawn for
* r^(2^k / (1 - e)), where e (0.19 for bit 0 down to 0.04 for bit 4) makes up
* for the current that a mirror output loses as the next diode's Vgs rises.

* input diode
xin ib ib vss vss sg13_lv_nmos w=11.6u l=4u ng=3 ; 16% wider than the bit-0 base, so code 0 gives 0.5 mA at tt

* bit 0, gain 1.0595
xs0base g1 ib vss vss sg13_lv_nmos w=10u l=4u ng=2 ; up to 50 uA at 0.2 V overdrive
xs0step g1 sg0 vss vss sg13_lv_nmos w=0.7396u l=4u ng=1 ; 10u x (r^(1/0.81) - 1)
xs0invn ipb0 ip0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; logic inverter
xs0invp ipb0 ip0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; logic inverter
xs0tgn sg0 ip0 ib vss sg13_lv_nmos w=1u l=0.13u ng=1 ; passes the gate line, static
xs0tgp sg0 ipb0 ib vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; passes the gate line, static
xs0off sg0 ipb0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; holds the segment off
xd1 g1 g1 vdd vdd sg13_lv_pmos w=140u l=4u ng=35 ; up to 53 uA, wide for a small Vsg at ss

* bit 1, gain 1.1225
xs1base g2 g1 vdd vdd sg13_lv_pmos w=140u l=4u ng=35 ; matches xd1
xs1step g2 sg1 vdd vdd sg13_lv_pmos w=19.65u l=4u ng=5 ; 140u x (r^(2/0.88) - 1)
xs1invn ipb1 ip1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; logic inverter
xs1invp ipb1 ip1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; logic inverter
xs1tgn sg1 ip1 g1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ; passes the gate line, static
xs1tgp sg1 ipb1 g1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; passes the gate line, static
xs1off sg1 ip1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; holds the segment off
xd2 g2 g2 vss vss sg13_lv_nmos w=12u l=4u ng=3 ; up to 60 uA

* bit 2, gain 1.2599
xs2base g3 g2 vss vss sg13_lv_nmos w=12u l=4u ng=3 ; matches xd2
xs2step g3 sg2 vss vss sg13_lv_nmos w=3.428u l=4u ng=1 ; 12u x (r^(4/0.92) - 1)
xs2invn ipb2 ip2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; logic inverter
xs2invp ipb2 ip2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; logic inverter
xs2tgn sg2 ip2 g2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ; passes the gate line, static
xs2tgp sg2 ipb2 g2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; passes the gate line, static
xs2off sg2 ipb2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; holds the segment off
xd3 g3 g3 vdd vdd sg13_lv_pmos w=210u l=4u ng=52 ; up to 75 uA, wide for a small Vsg at ss

* bit 3, gain 1.5874
xs3base g4 g3 vdd vdd sg13_lv_pmos w=210u l=4u ng=52 ; matches xd3
xs3step g4 sg3 vdd vdd sg13_lv_pmos w=133.4u l=4u ng=33 ; 210u x (r^(8/0.94) - 1)
xs3invn ipb3 ip3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; logic inverter
xs3invp ipb3 ip3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; logic inverter
xs3tgn sg3 ip3 g3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ; passes the gate line, static
xs3tgp sg3 ipb3 g3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; passes the gate line, static
xs3off sg3 ip3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; holds the segment off
xd4 g4 g4 vss vss sg13_lv_nmos w=24u l=4u ng=6 ; up to 119 uA

* bit 4, gain 2.5198
xs4base g5 g4 vss vss sg13_lv_nmos w=24u l=4u ng=6 ; matches xd4
xs4step g5 sg4 vss vss sg13_lv_nmos w=38.89u l=4u ng=10 ; 24u x (r^(16/0.96) - 1)
xs4invn ipb4 ip4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; logic inverter
xs4invp ipb4 ip4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; logic inverter
xs4tgn sg4 ip4 g4 vss sg13_lv_nmos w=1u l=0.13u ng=1 ; passes the gate line, static
xs4tgp sg4 ipb4 g4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; passes the gate line, static
xs4off sg4 ipb4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; holds the segment off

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
* same devices, fed with Ip/60. The stacks run at about a third of the density
* of the up and down sources, so at the top code at ff, 125 C and 1.26 V their
* gates sit nearer the rails than g5 and g6. Eight levels on the up side and
* fourteen on the down side give the output resistance that keeps the currents
* within 2% while vtune_p moves 0.27 V either way from its rest at the top code.
* Copied from g5 and g6 directly, six levels ran out of Vds there.
xcalinvn calupb cal_up vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; logic inverter
xcalinvp calupb cal_up vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; logic inverter
xcalrefn1 gcalp g6 cref1 vss sg13_lv_nmos w=5u l=0.5u ng=1 ; three in series, one finger of g6's two, give Ip/60
xcalrefn2 cref1 g6 cref2 vss sg13_lv_nmos w=5u l=0.5u ng=1 ; one of three
xcalrefn3 cref2 g6 vss vss sg13_lv_nmos w=5u l=0.5u ng=1 ; one of three
xcalupd1 gcalp gcalp calupd1 vdd sg13_lv_pmos w=90u l=0.5u ng=18 ; diode, eight in series at the up stack density
xcalupd2 calupd1 gcalp calupd2 vdd sg13_lv_pmos w=90u l=0.5u ng=18 ; one of eight
xcalupd3 calupd2 gcalp calupd3 vdd sg13_lv_pmos w=90u l=0.5u ng=18 ; one of eight
xcalupd4 calupd3 gcalp calupd4 vdd sg13_lv_pmos w=90u l=0.5u ng=18 ; one of eight
xcalupd5 calupd4 gcalp calupd5 vdd sg13_lv_pmos w=90u l=0.5u ng=18 ; one of eight
xcalupd6 calupd5 gcalp calupd6 vdd sg13_lv_pmos w=90u l=0.5u ng=18 ; one of eight
xcalupd7 calupd6 gcalp calupd7 vdd sg13_lv_pmos w=90u l=0.5u ng=18 ; one of eight
xcalupd8 calupd7 gcalp vdd vdd sg13_lv_pmos w=90u l=0.5u ng=18 ; one of eight
xcalup1 pcal gcalp calup1 vdd sg13_lv_pmos w=210u l=0.5u ng=42 ; 42 against 18 fingers sets Ip/24 as measured at code 19 at tt
xcalup2 calup1 gcalp calup2 vdd sg13_lv_pmos w=210u l=0.5u ng=42 ; one of eight
xcalup3 calup2 gcalp calup3 vdd sg13_lv_pmos w=210u l=0.5u ng=42 ; one of eight
xcalup4 calup3 gcalp calup4 vdd sg13_lv_pmos w=210u l=0.5u ng=42 ; one of eight
xcalup5 calup4 gcalp calup5 vdd sg13_lv_pmos w=210u l=0.5u ng=42 ; one of eight
xcalup6 calup5 gcalp calup6 vdd sg13_lv_pmos w=210u l=0.5u ng=42 ; one of eight
xcalup7 calup6 gcalp calup7 vdd sg13_lv_pmos w=210u l=0.5u ng=42 ; one of eight
xcalup8 calup7 gcalp vdd vdd sg13_lv_pmos w=210u l=0.5u ng=42 ; one of eight
xcalupsw out calupb pcal vdd sg13_lv_pmos w=30u l=0.13u ng=6 ; drops under 40 mV at the top code at ff, 125 C and 1.26 V
xcalrefp gcaln g5 vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ; one finger of g5's six, Ip/60
xcaldnd1 gcaln gcaln caldnd1 vss sg13_lv_nmos w=80u l=0.5u ng=16 ; diode, fourteen in series at the down stack density
xcaldnd2 caldnd1 gcaln caldnd2 vss sg13_lv_nmos w=80u l=0.5u ng=16 ; one of fourteen
xcaldnd3 caldnd2 gcaln caldnd3 vss sg13_lv_nmos w=80u l=0.5u ng=16 ; one of fourteen
xcaldnd4 caldnd3 gcaln caldnd4 vss sg13_lv_nmos w=80u l=0.5u ng=16 ; one of fourteen
xcaldnd5 caldnd4 gcaln caldnd5 vss sg13_lv_nmos w=80u l=0.5u ng=16 ; one of fourteen
xcaldnd6 caldnd5 gcaln caldnd6 vss sg13_lv_nmos w=80u l=0.5u ng=16 ; one of fourteen
xcaldnd7 caldnd6 gcaln caldnd7 vss sg13_lv_nmos w=80u l=0.5u ng=16 ; one of fourteen
xcaldnd8 caldnd7 gcaln caldnd8 vss sg13_lv_nmos w=80u l=0.5u ng=16 ; one of fourteen
xcaldnd9 caldnd8 gcaln caldnd9 vss sg13_lv_nmos w=80u l=0.5u ng=16 ; one of fourteen
xcaldnd10 caldnd9 gcaln caldnd10 vss sg13_lv_nmos w=80u l=0.5u ng=16 ; one of fourteen
xcaldnd11 caldnd10 gcaln caldnd11 vss sg13_lv_nmos w=80u l=0.5u ng=16 ; one of fourteen
xcaldnd12 caldnd11 gcaln caldnd12 vss sg13_lv_nmos w=80u l=0.5u ng=16 ; one of fourteen
xcaldnd13 caldnd12 gcaln caldnd13 vss sg13_lv_nmos w=80u l=0.5u ng=16 ; one of fourteen
xcaldnd14 caldnd13 gcaln vss vss sg13_lv_nmos w=80u l=0.5u ng=16 ; one of fourteen
xcaldn1 ncal gcaln caldn1 vss sg13_lv_nmos w=190u l=0.5u ng=38 ; 38 against 16 fingers sets Ip/24 as measured at code 19 at tt
xcaldn2 caldn1 gcaln caldn2 vss sg13_lv_nmos w=190u l=0.5u ng=38 ; one of fourteen
xcaldn3 caldn2 gcaln caldn3 vss sg13_lv_nmos w=190u l=0.5u ng=38 ; one of fourteen
xcaldn4 caldn3 gcaln caldn4 vss sg13_lv_nmos w=190u l=0.5u ng=38 ; one of fourteen
xcaldn5 caldn4 gcaln caldn5 vss sg13_lv_nmos w=190u l=0.5u ng=38 ; one of fourteen
xcaldn6 caldn5 gcaln caldn6 vss sg13_lv_nmos w=190u l=0.5u ng=38 ; one of fourteen
xcaldn7 caldn6 gcaln caldn7 vss sg13_lv_nmos w=190u l=0.5u ng=38 ; one of fourteen
xcaldn8 caldn7 gcaln caldn8 vss sg13_lv_nmos w=190u l=0.5u ng=38 ; one of fourteen
xcaldn9 caldn8 gcaln caldn9 vss sg13_lv_nmos w=190u l=0.5u ng=38 ; one of fourteen
xcaldn10 caldn9 gcaln caldn10 vss sg13_lv_nmos w=190u l=0.5u ng=38 ; one of fourteen
xcaldn11 caldn10 gcaln caldn11 vss sg13_lv_nmos w=190u l=0.5u ng=38 ; one of fourteen
xcaldn12 caldn11 gcaln caldn12 vss sg13_lv_nmos w=190u l=0.5u ng=38 ; one of fourteen
xcaldn13 caldn12 gcaln caldn13 vss sg13_lv_nmos w=190u l=0.5u ng=38 ; one of fourteen
xcaldn14 caldn13 gcaln vss vss sg13_lv_nmos w=190u l=0.5u ng=38 ; one of fourteen

* down calibration cascode
* The down switch is driven to vcasn instead of vdd, so it works as a cascode
* on the stack. vcasn is the Vgs of eleven unit devices in series on their own
* Ip/60, which rises with code, process and temperature as the stack's need
* for Vds does. Once vtune_p falls far enough to put the cascode in triode,
* the stack's own length holds the current.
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
