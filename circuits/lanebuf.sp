* lane buffer for a complementary phase pair, each side into its 100 fF sampler
.subckt lanebuf inp inn outp outn vdd vss

* first stage
* Three instances a device, so that the kit's length draw averages over them as in the drivers.
* At 1.5 times the old width the middle nodes switch faster, and the slow middle nodes were
* where most of the lane's edge spread was made.
xp1n1 midp inp vss vss sg13_lv_nmos w=2u l=0.13u ; 6 um in all
xp1n2 midp inp vss vss sg13_lv_nmos w=2u l=0.13u
xp1n3 midp inp vss vss sg13_lv_nmos w=2u l=0.13u
xp1p1 midp inp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; 12 um in all, trip point near vdd/2
xp1p2 midp inp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xp1p3 midp inp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xn1n1 midn inn vss vss sg13_lv_nmos w=2u l=0.13u
xn1n2 midn inn vss vss sg13_lv_nmos w=2u l=0.13u
xn1n3 midn inn vss vss sg13_lv_nmos w=2u l=0.13u
xn1p1 midn inn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xn1p2 midn inn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xn1p3 midn inn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* cross-coupled pair
* The pair pulls the rising edge of one middle node onto the falling edge of the other, so a
* rise-fall imbalance up the chain is split between the two and drops out of each duty cycle.
* Stronger, it slows the edges and turns the pair's duty difference into spacing error.
xxpn midn midp vss vss sg13_lv_nmos w=3u l=0.13u ; half the first stage, which holds the duty at ss within a point of tt
xxpp midn midp vdd vdd sg13_lv_pmos w=6u l=0.13u
xxnn midp midn vss vss sg13_lv_nmos w=3u l=0.13u
xxnp midp midn vdd vdd sg13_lv_pmos w=6u l=0.13u

* output stage
xp2n1 outp midp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; 16 um in all for the 100 fF sampler at 3.6 GHz
xp2n2 outp midp vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xp2n3 outp midp vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xp2n4 outp midp vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xp2p1 outp midp vdd vdd sg13_lv_pmos w=6.5u l=0.13u ng=2 ; 26 um in all, centres the far lane's duty between tt and ss
xp2p2 outp midp vdd vdd sg13_lv_pmos w=6.5u l=0.13u ng=2
xp2p3 outp midp vdd vdd sg13_lv_pmos w=6.5u l=0.13u ng=2
xp2p4 outp midp vdd vdd sg13_lv_pmos w=6.5u l=0.13u ng=2
xn2n1 outn midn vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xn2n2 outn midn vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xn2n3 outn midn vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xn2n4 outn midn vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xn2p1 outn midn vdd vdd sg13_lv_pmos w=6.5u l=0.13u ng=2
xn2p2 outn midn vdd vdd sg13_lv_pmos w=6.5u l=0.13u ng=2
xn2p3 outn midn vdd vdd sg13_lv_pmos w=6.5u l=0.13u ng=2
xn2p4 outn midn vdd vdd sg13_lv_pmos w=6.5u l=0.13u ng=2

* wire estimate
xwmidp midp vss cparasitic c=2f
xwmidn midn vss cparasitic c=2f
xwoutp outp vss cparasitic c=5f
xwoutn outn vss cparasitic c=5f

.ends lanebuf
