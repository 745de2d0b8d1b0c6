* CMOS phase buffer with matched tap
.subckt phasebuf in out tap vdd vss

* taper chain
xn1 n1 in vss vss sg13_lv_nmos w=1.2u l=0.13u ; light load on cml2cmos
xp1 n1 in vdd vdd sg13_lv_pmos w=2u l=0.13u
xn2 n2 n1 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=2
xp2 n2 n1 vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xn3 n3 n2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xp3 n3 n2 vdd vdd sg13_lv_pmos w=13u l=0.13u ng=4 ; balances the rise and fall delays of the chain
xn4 out n3 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 ; 100 fF sampler at 3.6 GHz
xp4 out n3 vdd vdd sg13_lv_pmos w=22u l=0.13u ng=8

* tap inverter
* The tap hangs off the third stage. Off the second, its swing at ss fell to 0.2 to 1.18 V and
* tspc16 dropped counts with the tank at 7.4 GHz.
xn_tap tap n3 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; full swing into TSPC clock at ss
xp_tap tap n3 vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=2

* wire estimate
xc_n1 n1 vss cparasitic c=1f
xc_n2 n2 vss cparasitic c=2f
xc_n3 n3 vss cparasitic c=3f
xc_out out vss cparasitic c=10f
xc_tap tap vss cparasitic c=5f

.ends phasebuf
