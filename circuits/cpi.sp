* integral charge pump, Ip/50 from the proportional pump's trim output
.subckt cpi up upb dn dnb cp_en itrim out vdd vss

* current reference
xin itrim itrim vss vss sg13_lv_nmos w=4u l=1u ng=1 ; 10 to 60 uA
xupref gp itrim vss vss sg13_lv_nmos w=4u l=1u ng=1 ; drain at the pmos diode, so Vds matches
xd gp gp vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ; wide for headroom up to 0.9 V

* enable
xeninvn enb cp_en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xeninvp enb cp_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xentgpn gup cp_en gp vss sg13_lv_nmos w=1u l=0.13u ng=1
xentgpp gup enb gp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xenoffp gup cp_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xentgnn gdn cp_en itrim vss sg13_lv_nmos w=1u l=0.13u ng=1
xentgnp gdn enb itrim vdd sg13_lv_pmos w=2u l=0.13u ng=1
xenoffn gdn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* up source and steering
xupsrc psrc gup vdd vdd sg13_lv_pmos w=15.55u l=1u ng=4 ; trimmed to the down source at 30 uA
xupon out upb psrc vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; small, to keep charge injection off Ci
xupoff updump up psrc vdd sg13_lv_pmos w=2u l=0.13u ng=1
xupdump updump updump vss vss sg13_lv_nmos w=2.5u l=1u ng=1 ; sits near out

* down source and steering
xdnsrc nsrc gdn vss vss sg13_lv_nmos w=4u l=1u ng=1
xdnon out dn nsrc vss sg13_lv_nmos w=2u l=0.13u ng=1 ; small, to keep charge injection off Ci
xdnoff dndump dnb nsrc vss sg13_lv_nmos w=2u l=0.13u ng=1
xdndump dndump dndump vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ; sits near out

* wire loads
xcwout out vss cparasitic c=10f
xcwpsrc psrc vss cparasitic c=3f
xcwnsrc nsrc vss cparasitic c=3f
.ends cpi
