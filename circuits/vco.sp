* complementary LC oscillator with 3-bit band bank and two varactors
.subckt vco outp outn vtune_i vtune_p band0 band1 band2 ib vdd vss

* tail mirror
xdiode ib ib vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ; unit of the 1:60 mirror
xtail tail ib vss vss sg13_lv_nmos w=120u l=0.26u ng=60 ; 3 mA ceiling, short for headroom at ss
xibcap ib vss cap_cmim w=25.8u l=25.8u ; 1 pF on the mirror gate

* cross-coupled pairs
* The NMOS gates are AC-coupled and biased at 0.65 of vdd. Tied straight to the drains, the
* two pairs would share vdd at the DC point, and at ss and -40 C they carry too little current
* to start.
xmn1 outp ngn tail vss sg13_lv_nmos w=40u l=0.13u ng=20 ; 0.85 mA at the DC point at ss and -40 C
xmn2 outn ngp tail vss sg13_lv_nmos w=40u l=0.13u ng=20
xmp1 outp outn vdd vdd sg13_lv_pmos w=80u l=0.13u ng=40 ; twice the NMOS, sets the tank common mode
xmp2 outn outp vdd vdd sg13_lv_pmos w=80u l=0.13u ng=40
xcnp outp ngp cap_cmim w=21.6u l=21.6u ; 0.7 pF, seven times the NMOS gate
xcnn outn ngn cap_cmim w=21.6u l=21.6u
xrnp ngp vbn vss rppd w=0.5u l=2.9u ; 1.5 kOhm
xrnn ngn vbn vss rppd w=0.5u l=2.9u

* fixed tank capacitance
xcfix outp outn cap_cmim w=4.76u l=4.76u ; 34 fF, centres bands 3 and 4 on 7.2 GHz with the divider load

* gate bias
* The varactor gates are AC-coupled and held near 1.0 V, because at the 0.6 V tank common
* mode the C-V step of the lv NMOS would sit below vtune = 0.3 V.
* The swing shifts the mean of every AC-coupled gate, and the bias network has to pull it
* back. Low resistances keep that time constant near 4 ns, which costs about 15% of the tank
* resistance and 0.4 mW in the divider.
xrtop vdd vbias vss rppd w=0.5u l=1.15u ; 0.6 kOhm
xrmid vbias vbn vss rppd w=0.5u l=1.25u ; 0.65 kOhm
xrbot vbn vss vss rppd w=0.5u l=4.5u ; 2.35 kOhm, 1.0 V and 0.78 V at 0.33 mA
xcbias vbias vss cap_cmim w=18.3u l=18.3u ; 0.5 pF
xcbn vbn vss cap_cmim w=18.3u l=18.3u
xccp outp gp cap_cmim w=31.6u l=31.6u ; 1.5 pF, three times the varactor Cmax
xccn outn gn cap_cmim w=31.6u l=31.6u
xrbp gp vbias vss rppd w=0.5u l=2.9u ; 1.5 kOhm
xrbn gn vbias vss rppd w=0.5u l=2.9u

* main varactor
* The RF model puts a fixed gate resistance on every instance, so each varactor is an
* array of small cells given with m= (one cell, one gate contact) rather than fingers.
xvip vtune_i gp vtune_i vss sg13_lv_nmos w=4u l=0.18u ng=1 m=28 rfmode=1 ; Q over 20 a cell, Kvi near 600 MHz/V
xvin vtune_i gn vtune_i vss sg13_lv_nmos w=4u l=0.18u ng=1 m=28 rfmode=1

* proportional varactor
xvpp vtune_p gp vtune_p vss sg13_lv_nmos w=4u l=0.18u ng=1 m=13 rfmode=1 ; Kvp near 300 MHz/V
xvpn vtune_p gn vtune_p vss sg13_lv_nmos w=4u l=0.18u ng=1 m=13 rfmode=1

* band bank, bit 0
xc0p outp s0p cap_cmim w=6.11u l=6.11u ; 56 fF each side for a 2.2% step
xc0n outn s0n cap_cmim w=6.11u l=6.11u
xs0 s0p band0 s0n vss sg13_lv_nmos w=21u l=0.13u ng=10 ; Q of 20 with the caps at ss
xd0p s0p band0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xd0n s0n band0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xu0p s0p band0 vdd vdd sg13_lv_pmos w=0.3u l=1u ; holds the off switch at vdd
xu0n s0n band0 vdd vdd sg13_lv_pmos w=0.3u l=1u

* band bank, bit 1
xc1p outp s1p cap_cmim w=8.64u l=8.64u
xc1n outn s1n cap_cmim w=8.64u l=8.64u
xs1 s1p band1 s1n vss sg13_lv_nmos w=42u l=0.13u ng=20
xd1p s1p band1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xd1n s1n band1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xu1p s1p band1 vdd vdd sg13_lv_pmos w=0.3u l=1u
xu1n s1n band1 vdd vdd sg13_lv_pmos w=0.3u l=1u

* band bank, bit 2
xc2p outp s2p cap_cmim w=12.22u l=12.22u
xc2n outn s2n cap_cmim w=12.22u l=12.22u
xs2 s2p band2 s2n vss sg13_lv_nmos w=84u l=0.13u ng=40
xd2p s2p band2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xd2n s2n band2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xu2p s2p band2 vdd vdd sg13_lv_pmos w=0.3u l=1u
xu2n s2n band2 vdd vdd sg13_lv_pmos w=0.3u l=1u

* wire estimates
xwp outp vss cparasitic c=20f
xwn outn vss cparasitic c=20f
xwgp gp vss cparasitic c=5f
xwgn gn vss cparasitic c=5f
xwt tail vss cparasitic c=5f
xwnp ngp vss cparasitic c=5f
xwnn ngn vss cparasitic c=5f
xwi vtune_i vss cparasitic c=5f
xwv vtune_p vss cparasitic c=5f

.ends vco
