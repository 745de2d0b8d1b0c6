* hand-written netlist for the pllmeas area tests: a kit cell defined twice, as sign-off netlists carry it
.subckt area_repeated a y vdd vss
xcell a y vdd vss sg13g2_made_up_2
.ends

.subckt sg13g2_made_up_2 a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
.ends

.subckt sg13g2_made_up_2 a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
.ends
