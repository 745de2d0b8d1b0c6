* CML to CMOS converter
.subckt cml2cmos inp inn outp outn ib vdd vss

* bias mirror
xbias ib ib vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ; 50 uA at 0.1 V overdrive, long for low output conductance

* true stage, follows inp
xatail atail ib vss vss sg13_lv_nmos w=16u l=0.5u ng=8 ; 4 times the mirror, 0.2 mA
xainp adiode inp atail vss sg13_lv_nmos w=4u l=0.13u ng=2 ; small load on the divider amplifier
xainn amid inn atail vss sg13_lv_nmos w=4u l=0.13u ng=2 ; matches xainp
xaload adiode adiode vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; wide for 0.6 V gate drive, keeps the input pair saturated
xamirror amid adiode vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; matches xaload

* complement stage, follows inn
xbtail btail ib vss vss sg13_lv_nmos w=16u l=0.5u ng=8 ; 4 times the mirror, 0.2 mA
xbinn bdiode inn btail vss sg13_lv_nmos w=4u l=0.13u ng=2 ; small load on the divider amplifier
xbinp bmid inp btail vss sg13_lv_nmos w=4u l=0.13u ng=2 ; matches xbinn
xbload bdiode bdiode vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; wide for 0.6 V gate drive, keeps the input pair saturated
xbmirror bmid bdiode vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; matches xbload

* true output inverters
xa1n aout1 amid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; small, the mirror node drives it
xa1p aout1 amid vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=2 ; strong, lifts the trip point to 0.7 V, the centre of the mirror node swing
xa2n outp aout1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; drives the phase buffer input
xa2p outp aout1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; balanced rise and fall

* complement output inverters
xb1n bout1 bmid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; small, the mirror node drives it
xb1p bout1 bmid vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=2 ; matches xa1p
xb2n outn bout1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; drives the phase buffer input
xb2p outn bout1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; balanced rise and fall

* complement coupling
* A weak cross-coupled pair pulls each first-inverter crossing towards the
* differential crossing, which halves the duty error of the mirror stages.
xxan bout1 aout1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; a third of the first inverter, so it never latches
xxap bout1 aout1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; matches xxan
xxbn aout1 bout1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; matches xxan
xxbp aout1 bout1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; matches xxan

* wire loads
xwinp inp vss cparasitic c=3f
xwinn inn vss cparasitic c=3f
xwib ib vss cparasitic c=5f
xwatail atail vss cparasitic c=1f
xwbtail btail vss cparasitic c=1f
xwadiode adiode vss cparasitic c=1f
xwbdiode bdiode vss cparasitic c=1f
xwamid amid vss cparasitic c=2f
xwbmid bmid vss cparasitic c=2f
xwaout1 aout1 vss cparasitic c=2f
xwbout1 bout1 vss cparasitic c=2f
xwoutp outp vss cparasitic c=5f
xwoutn outn vss cparasitic c=5f

.ends cml2cmos
