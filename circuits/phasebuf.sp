* CMOS phase buffer with duty-cycle loop and matched tap
.subckt phasebuf in out tap vdd vss

* taper chain
xn1 n1 in vss vss sg13_lv_nmos w=1.2u l=0.13u ; light load on cml2cmos
xp1 n1 in vdd vdd sg13_lv_pmos w=2u l=0.13u
xn2 n2 n1 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=2
xp2 n2 n1 vdd vdd sg13_lv_pmos w=5.3u l=0.13u ng=2 ; same P to N ratio in every stage, so stage errors alternate in sign
xn3 n3 n2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xp3 n3 n2 vdd vdd sg13_lv_pmos w=13u l=0.13u ng=4
xn4 out n3 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 ; 100 fF sampler at 3.6 GHz
xp4 out n3 vdd vdd sg13_lv_pmos w=26.4u l=0.13u ng=8 ; reaches vdd at ss and -40 C

* duty trim
* The loop's inverter fights the second stage. A higher vc pulls n2 down for
* longer, so the output's high time shrinks.
xnt n2 vc vss vss sg13_lv_nmos w=1.6u l=0.13u ; moves the duty about 15 points at ss and -40 C
xpt n2 vc vdd vdd sg13_lv_pmos w=2.8u l=0.13u

* output average, half of the mean
xra1 out avg vss rppd w=0.5u l=38u ; 20 kOhm, 15 uA off the output
xra2 avg vss vss rppd w=0.5u l=38u
xcf avg vss cap_cmim w=5u l=5u ; 0.4 ns with 10 kOhm

* reference, a quarter of vdd
* The low 5 kOhm units keep the pair's gate coupling from moving ref while
* the tail settles at start-up.
xrr1 vdd r1 vss rppd w=1u l=19u ; 5 kOhm, wide for matching
xrr2 r1 r2 vss rppd w=1u l=19u
xrr3 r2 ref vss rppd w=1u l=19u
xrr4 ref vss vss rppd w=1u l=19u
xcr ref vss cap_cmim w=5u l=5u

* error amplifier
* A PMOS pair works at the 0.3 V common mode down to ss and -40 C. Its tail
* is a resistor because the block has no bias input.
xrt vdd tail vss rppd w=0.5u l=6u ; 3.1 kOhm, about 50 uA
xpa da avg tail vdd sg13_lv_pmos w=8u l=1u ng=2 ; long and wide for offset
xpb vc ref tail vdd sg13_lv_pmos w=8u l=1u ng=2
xna da da vss vss sg13_lv_nmos w=2u l=1u
xnb vc da vss vss sg13_lv_nmos w=2u l=1u

* loop filter, integrator with a zero for damping
xrz vc vz vss rppd w=0.5u l=28u ; 15 kOhm, zero near 100 MHz
xci vz vss cap_cmim w=8.5u l=8.5u ; 110 fF, settles from the start in about 8 ns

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
