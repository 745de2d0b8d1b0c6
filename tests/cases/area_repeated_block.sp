* hand-written netlist for the pllmeas area tests: an own block defined twice, which must be refused
.subckt area_own_twice a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
.ends

.subckt area_own_twice a y vdd vss
xn y a vss vss sg13_lv_nmos w=2u l=0.13u
.ends
