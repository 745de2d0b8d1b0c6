* constant-gm bias reference with five 50 uA outputs
.subckt bias ib_vco ib_qdiv ib_cmli ib_cmlq ib_cp vdd vss

* beta multiplier core
xn1 nb nb vss vss sg13_lv_nmos w=4u l=1u ng=2 ; 25 uA a branch
xn2 pb nb src vss sg13_lv_nmos w=16u l=1u ng=8 ; K = 4 against xn1
xrs src vss vss rppd w=1u l=16.2u ; sets gm1 near 1/Rs
xp1 nb pb vdd vdd sg13_lv_pmos w=10u l=1u ng=4 ; long channel for mirror accuracy
xp2 pb pb vdd vdd sg13_lv_pmos w=10u l=1u ng=4

* start-up
xsu_pull su vss vdd vdd sg13_lv_pmos w=0.15u l=10u ; about 1 uA pull-up
xsu_sense su nb vss vss sg13_lv_nmos w=1u l=0.5u
xsu_kick pb su vss vss sg13_lv_nmos w=0.5u l=0.5u

* output mirrors
xo_vco ib_vco pb vdd vdd sg13_lv_pmos w=20u l=1u ng=8 ; twice the core branch
xo_qdiv ib_qdiv pb vdd vdd sg13_lv_pmos w=20u l=1u ng=8
xo_cmli ib_cmli pb vdd vdd sg13_lv_pmos w=20u l=1u ng=8
xo_cmlq ib_cmlq pb vdd vdd sg13_lv_pmos w=20u l=1u ng=8
xo_cp ib_cp pb vdd vdd sg13_lv_pmos w=20u l=1u ng=8

.ends bias
