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

* gate bias
* The varactor gates are AC-coupled and held near 1.16 V, because at the 0.6 V tank common
* mode the C-V step of the lv NMOS would sit below vtune = 0.3 V. The step then lies a little
* above vmid, which leaves the band the most reach upward when the die warms after a cold lock.
* The swing shifts the mean of every AC-coupled gate, and the bias network has to pull it
* back. Low resistances keep its slowest time constant near 7 ns, which costs about 15% of the tank
* resistance and 0.4 mW in the divider.
xrtop vdd vbias vss rppd w=1u l=0.5u ; 0.13 kOhm
xrmid vbias vbn vss rppd w=0.5u l=2.18u ; 1.13 kOhm
xrbot vbn vss vss rppd w=0.5u l=4.5u ; 2.35 kOhm, 1.16 V and 0.78 V at 0.33 mA
xcbias vbias vss cap_cmim w=18.3u l=18.3u ; 0.5 pF
xcbn vbn vss cap_cmim w=18.3u l=18.3u
xccp outp gp cap_cmim w=36.5u l=36.5u ; 2.0 pF, several times the arrays, so little of Kvi is lost in series
xccn outn gn cap_cmim w=36.5u l=36.5u
xrbp gp vbias vss rppd w=0.5u l=2.9u ; 1.5 kOhm
xrbn gn vbias vss rppd w=0.5u l=2.9u

* main varactor
* The RF model puts a fixed gate resistance on every instance, so each varactor is an
* array of small cells given with m= (one cell, one gate contact) rather than fingers.
xvip vtune_i gp vtune_i vss sg13_lv_nmos w=4u l=0.18u ng=1 m=48 rfmode=1 ; Kvi near 1.1 GHz/V, reach 4 to 5% each side of vmid
xvin vtune_i gn vtune_i vss sg13_lv_nmos w=4u l=0.18u ng=1 m=48 rfmode=1

* proportional varactor
xvpp vtune_p gp vtune_p vss sg13_lv_nmos w=4u l=0.18u ng=1 m=13 rfmode=1 ; Kvp near 300 MHz/V
xvpn vtune_p gn vtune_p vss sg13_lv_nmos w=4u l=0.18u ng=1 m=13 rfmode=1

* band bank, bit 0
xc0p outp s0p cap_cmim w=4.47u l=4.47u ; 30 fF each side for a step of 1.0 to 1.5%
xc0n outn s0n cap_cmim w=4.47u l=4.47u
xs0 s0p band0 s0n vss sg13_lv_nmos w=11.5u l=0.13u ng=10 ; Q of 20 with the caps at ss
xd0p s0p band0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xd0n s0n band0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xu0p s0p band0 vdd vdd sg13_lv_pmos w=0.3u l=1u ; holds the off switch at vdd
xu0n s0n band0 vdd vdd sg13_lv_pmos w=0.3u l=1u

* band bank, bit 1
xc1p outp s1p cap_cmim w=6.32u l=6.32u
xc1n outn s1n cap_cmim w=6.32u l=6.32u
xs1 s1p band1 s1n vss sg13_lv_nmos w=23u l=0.13u ng=20
xd1p s1p band1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xd1n s1n band1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xu1p s1p band1 vdd vdd sg13_lv_pmos w=0.3u l=1u
xu1n s1n band1 vdd vdd sg13_lv_pmos w=0.3u l=1u

* band bank, bit 2
xc2p outp s2p cap_cmim w=8.94u l=8.94u
xc2n outn s2n cap_cmim w=8.94u l=8.94u
xs2 s2p band2 s2n vss sg13_lv_nmos w=45u l=0.13u ng=40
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
