* Complementary phase buffer pair with cross-coupled stages and matched taps
.subckt phasepair in0 in180 out0 out180 tap0 tap180 vdd vss

* Every stage of the two paths is tied together by a cross-coupled inverter pair, so the two
* nodes of a stage cross together. Rise and fall imbalance then moves both edges of a pair
* alike and drops out of the duty cycle instead of adding up along the taper.

* stage 1
xa1n a1 in0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; light load on cml2cmos, whose duty falls with load at ss and -40 C
xa1p a1 in0 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; P to N of 1.5 trips at mid-rail at every corner
xb1n b1 in180 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; matches xa1n
xb1p b1 in180 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; matches xa1p
xk1an a1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; a quarter of the stage, since 0.15 let the duty fall under 48% at ss and -40 C
xk1ap a1 b1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ; same ratio as the stage
xk1bn b1 a1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; matches xk1an
xk1bp b1 a1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ; matches xk1ap

* stage 2
xa2n a2 a1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; fan-out of two, so the node settles inside a half period at ss and -40 C
xa2p a2 a1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 ; ratio 1.5
xb2n b2 b1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; matches xa2n
xb2p b2 b1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 ; matches xa2p
xk2an a2 b2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; a quarter of the stage
xk2ap a2 b2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; ratio 1.5
xk2bn b2 a2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; matches xk2an
xk2bp b2 a2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; matches xk2ap

* stage 3
xa3n a3 a2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ; fan-out of two into the output stage
xa3p a3 a2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 ; ratio 1.5
xb3n b3 b2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ; matches xa3n
xb3p b3 b2 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 ; matches xa3p
xk3an a3 b3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; a quarter of the stage
xk3ap a3 b3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; ratio 1.5
xk3bn b3 a3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; matches xk3an
xk3bp b3 a3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ; matches xk3ap

* output stage
* The output pair is not cross-coupled. A pair a tenth of this stage cost 0.34 mA for the
* four phases at tt and shifted every corner alike, so it did not narrow the duty spread.
xa4n out0 a3 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 ; 100 fF sampler at 3.6 GHz
xa4p out0 a3 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12 ; ratio 1.5, full swing into the sampler at ss and -40 C
xb4n out180 b3 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 ; matches xa4n
xb4p out180 b3 vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12 ; matches xa4p

* taps
* Both paths carry a tap off the third stage, so the two nodes of the pair see the same load.
xta_n tap0 a3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; full swing into the TSPC clock at ss
xta_p tap0 a3 vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=2 ; same tap inverter as before the pair
xtb_n tap180 b3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; matches xta_n
xtb_p tap180 b3 vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=2 ; matches xta_p

* wire estimate
xca1 a1 vss cparasitic c=1f
xcb1 b1 vss cparasitic c=1f
xca2 a2 vss cparasitic c=2f
xcb2 b2 vss cparasitic c=2f
xca3 a3 vss cparasitic c=3f
xcb3 b3 vss cparasitic c=3f
xcout0 out0 vss cparasitic c=10f
xcout180 out180 vss cparasitic c=10f
xctap0 tap0 vss cparasitic c=5f
xctap180 tap180 vss cparasitic c=5f

.ends phasepair
