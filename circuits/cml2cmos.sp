* CML to CMOS converter, a current-biased inverter and a self-biased inverter behind coupling caps
.subckt cml2cmos inp inn outp outn ib vdd vss

* The path to outp starts at inn, because three inverting stages follow each input.

* bias
xbias ib ib vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ; 50 uA at 0.1 V overdrive, matches the other consumers
xmirror pbias ib vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ; copies ib into the PMOS diode
xpdiode pbias pbias vdd vdd sg13_lv_pmos w=2u l=0.13u ; a quarter of the first-stage PMOS
xpdecap pbias vdd cap_cmim w=6u l=6u ; 54 fF, holds the gate bias to the supply

* input coupling
* Each first-stage gate has its own capacitor, so the PMOS runs from pbias and the NMOS
* biases itself to carry that current. A self-biased inverter sits at its trip point, where
* both devices are barely on at slow transistors, 1.14 V and -40 C, and gave only 65% swing
* there. The set current keeps the gain at every corner.
xcpn inn pgn cap_cmim w=12u l=12u ; 216 fF, ten times the gate
xcpp inn pgp cap_cmim w=6u l=6u ; 54 fF, so the passive PMOS gate bias settles in 0.6 ns after a start
xcnn inp ngn cap_cmim w=12u l=12u ; matches xcpn
xcnp inp ngp cap_cmim w=6u l=6u ; matches xcpp
xfpn p1 pgn vss rppd w=0.5u l=19u ; 10 kOhm, settles in 3 ns, high-pass corner near 70 MHz
xfnn n1 ngn vss rppd w=0.5u l=19u ; matches xfpn
xbpp pbias pgp vss rppd w=0.5u l=19u ; 10 kOhm, high-pass corner near 0.2 GHz
xbnp pbias ngp vss rppd w=0.5u l=19u ; matches xbpp

* first stage
xp1n p1 pgn vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xp1p p1 pgp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; four times pbias, about 200 uA at tt
xn1n n1 ngn vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; matches xp1n
xn1p n1 ngp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ; matches xp1p

* second stage
* The first stage centres on the NMOS gate voltage rather than an inverter trip point, so a
* second coupling capacitor and a self-biased inverter bring the swing back to the trip point.
xcp2 p1 pg2 cap_cmim w=8u l=8u ; 96 fF, about ten times the gate
xcn2 n1 ng2 cap_cmim w=8u l=8u ; matches xcp2
xfp2 p2 pg2 vss rppd w=0.5u l=19u ; 10 kOhm
xfn2 n2 ng2 vss rppd w=0.5u l=19u ; matches xfp2
xp2n p2 pg2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xp2p p2 pg2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; trip point near mid-rail
xn2n n2 ng2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; matches xp2n
xn2p n2 ng2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; matches xp2p

* output stage
xp3n outp p2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; drives the buffer pair input
xp3p outp p2 vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=2 ; centres the output at 49 to 51% over the corners
xn3n outn n2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; matches xp3n
xn3p outn n2 vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=2 ; matches xp3p

* wire loads
xwinp inp vss cparasitic c=3f
xwinn inn vss cparasitic c=3f
xwib ib vss cparasitic c=5f
xwpbias pbias vss cparasitic c=3f
xwpgn pgn vss cparasitic c=2f
xwpgp pgp vss cparasitic c=2f
xwngn ngn vss cparasitic c=2f
xwngp ngp vss cparasitic c=2f
xwp1 p1 vss cparasitic c=2f
xwn1 n1 vss cparasitic c=2f
xwp2 p2 vss cparasitic c=2f
xwn2 n2 vss cparasitic c=2f
xwoutp outp vss cparasitic c=5f
xwoutn outn vss cparasitic c=5f

.ends cml2cmos
