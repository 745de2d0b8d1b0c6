* hand-written netlist for the pllmeas area tests, not a circuit of the design
.include /nonexistent/models.lib

.SUBCKT Area_Top in out vdd vss
xcore1 in mid vdd vss area_core
xcore2 mid out vdd vss AREA_CORE
xcell out buf vdd vss sg13g2_made_up_2 ; from the LEF fixture, never expanded
ltrace buf out 0.5n
.ends area_top

.subckt area_pair a b vdd vss
xcore a b vdd vss area_core m=3
.ends

.subckt area_core in out vdd vss
xn out in vss vss sg13_lv_nmos w=8u l=0.5u ng=4 m=2
* a comment between a card and its continuation
xp out in vdd vdd sg13_lv_pmos w = 2e-6
+ l=130n $ wrapped on purpose
xc out vss cap_cmim w=10u l={5u}
xr in out vss rppd w=1u l=10u b=0
xw out vss cparasitic c=5f
.ends area_core

* own subcircuit of the made-up cell, which the LEF size overrides
.subckt sg13g2_made_up_2 a y vdd vss
xbig y a vss vss sg13_lv_nmos w=100u l=10u
.ends
