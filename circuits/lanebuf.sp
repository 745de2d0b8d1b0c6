* lane buffer for a complementary phase pair, each side into its 100 fF sampler
.subckt lanebuf inp inn outp outn vdd vss

* first stage
xp1n midp inp vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ; fast middle nodes, so the pair settles at ss and 125 C
xp1p midp inp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 ; trip point near vdd/2
xn1n midn inn vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ; matches xp1n
xn1p midn inn vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 ; matches xp1p

* cross-coupled pair
* The pair pulls the rising edge of one middle node onto the falling edge of the other, so a
* rise-fall imbalance up the chain is split between the two and drops out of each duty cycle.
* At half the first stage it takes out about three quarters of a 6% error at ss; stronger, it
* slows the edges and turns the pair's duty difference into spacing error.
xxpn midn midp vss vss sg13_lv_nmos w=3u l=0.13u ; half the first stage
xxpp midn midp vdd vdd sg13_lv_pmos w=6u l=0.13u ; half of xp1p
xxnn midp midn vss vss sg13_lv_nmos w=3u l=0.13u ; matches xxpn
xxnp midp midn vdd vdd sg13_lv_pmos w=6u l=0.13u ; matches xxpp

* output stage
xp2n outp midp vss vss sg13_lv_nmos w=16u l=0.13u ng=8 ; 100 fF sampler at 3.6 GHz
xp2p outp midp vdd vdd sg13_lv_pmos w=26u l=0.13u ng=8 ; centres the far lane between ss at -40 and at 125 C behind the buffer pairs
xn2n outn midn vss vss sg13_lv_nmos w=16u l=0.13u ng=8 ; matches xp2n
xn2p outn midn vdd vdd sg13_lv_pmos w=26u l=0.13u ng=8 ; matches xp2p

* wire estimate
xwmidp midp vss cparasitic c=2f
xwmidn midn vss cparasitic c=2f
xwoutp outp vss cparasitic c=5f
xwoutn outn vss cparasitic c=5f

.ends lanebuf
