* CML to CMOS converter, self-biased inverters behind coupling caps
.subckt cml2cmos inp inn outp outn ib vdd vss

* bias load
* The converter biases itself, so ib only ends in its diode. The diode is
* kept so that the bias block sees the same load at every output.
xbias ib ib vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ; 50 uA at 0.1 V overdrive, matches the other consumers

* input coupling
xcoupa inp agate cap_cmim w=12u l=12u ; 216 fF, ten times the first inverter gate
xcoupb inn bgate cap_cmim w=12u l=12u ; matches xcoupa

* Each first inverter is held at its own trip point by a feedback resistor,
* so the crossing follows the mean of the CML input at every corner and the
* duty cycle does not depend on the divider's common mode.
xfba aout1 agate vss rppd w=0.5u l=19u ; 10 kOhm, settles in 3 ns, high-pass corner near 0.5 GHz
xfbb bout1 bgate vss rppd w=0.5u l=19u ; matches xfba

* true path, follows inp
xa1n aout1 agate vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; gain about 5 at the trip point for a 0.3 V input
xa1p aout1 agate vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; trip point near mid-rail
xa2n outp aout1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; drives the phase buffer input
xa2p outp aout1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; same ratio as the first stage, since a wider PMOS moves the phase buffers' duty at ss

* complement path, follows inn
xb1n bout1 bgate vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; matches xa1n
xb1p bout1 bgate vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; matches xa1p
xb2n outn bout1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; matches xa2n
xb2p outn bout1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; matches xa2p

* wire loads
xwinp inp vss cparasitic c=3f
xwinn inn vss cparasitic c=3f
xwib ib vss cparasitic c=5f
xwagate agate vss cparasitic c=2f
xwbgate bgate vss cparasitic c=2f
xwaout1 aout1 vss cparasitic c=2f
xwbout1 bout1 vss cparasitic c=2f
xwoutp outp vss cparasitic c=5f
xwoutn outn vss cparasitic c=5f

.ends cml2cmos
