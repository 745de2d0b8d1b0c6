* loop filter: Rp with Cp on the proportional node, Ci on the integral node
.subckt cpfilter vtune_p vtune_i vi_hold vdd vss

* proportional branch
* The two halves of Rp return to the rails, so vtune_p sees 1.5 kOhm to a
* true AC ground at vdd/2 and its rest follows the supply.
xrpt vdd vtune_p vss rppd w=1u l=11.27u ; 3 kOhm
xrpb vtune_p vss vss rppd w=1u l=11.27u ; 3 kOhm
xcp1 vtune_p vss cap_cmim w=29u l=29u ; four of 1.26 pF make Cp
xcp2 vtune_p vss cap_cmim w=29u l=29u
xcp3 vtune_p vss cap_cmim w=29u l=29u
xcp4 vtune_p vss cap_cmim w=29u l=29u

* integral capacitor
xci1 vtune_i vss cap_cmim w=30u l=30u ; nine of 1.35 pF make Ci
xci2 vtune_i vss cap_cmim w=30u l=30u
xci3 vtune_i vss cap_cmim w=30u l=30u
xci4 vtune_i vss cap_cmim w=30u l=30u
xci5 vtune_i vss cap_cmim w=30u l=30u
xci6 vtune_i vss cap_cmim w=30u l=30u
xci7 vtune_i vss cap_cmim w=30u l=30u
xci8 vtune_i vss cap_cmim w=30u l=30u
xci9 vtune_i vss cap_cmim w=30u l=30u

* hold level
xrvmidt vdd vmid vss rppd w=0.5u l=38.2u ; 20 kOhm
xrvmidb vmid vss vss rppd w=0.5u l=38.2u ; 20 kOhm
xcvmid1 vmid vss cap_cmim w=20u l=20u
xcvmid2 vdd vmid cap_cmim w=20u l=20u

* hold switch
xholdinvn holdb vi_hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xholdinvp holdb vi_hold vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xholdn vtune_i vi_hold vmid vss sg13_lv_nmos w=4u l=0.13u ng=1 ; about 1 kOhm with the pmos at mid-rail
xholdp vtune_i holdb vmid vdd sg13_lv_pmos w=8u l=0.13u ng=2

* wire loads
xcwvp vtune_p vss cparasitic c=20f
xcwvi vtune_i vss cparasitic c=20f
.ends cpfilter
