* integral charge pump, Ip/100 from the proportional pump's trim output
.subckt cpi up upb dn dnb itrim out vdd vss

* Every source is cascoded, and the reference branches run at the same drain
* voltages as the outputs, so UP and DN follow itrim over the whole range of
* vtune_i. The off current goes to a dump node that a follower holds at
* vtune_i, so the steering switches see the same voltage on both sides and
* the node between cascode and switches never moves.

* reference
xin srcin itrim vss vss sg13_lv_nmos w=16u l=2u ng=2 ; 5 to 30 uA, long for matching
xincas itrim vcn srcin vss sg13_lv_nmos w=32u l=1u ng=4
xcopy srccopy itrim vss vss sg13_lv_nmos w=16u l=2u ng=2
xcopycas gp vcn srccopy vss sg13_lv_nmos w=32u l=1u ng=4
xpref srcpref gp vdd vdd sg13_lv_pmos w=48u l=2u ng=6 ; same density as the up source
xprefcas gp vcp srcpref vdd sg13_lv_pmos w=48u l=0.5u ng=6

* cascode biases
* Each diode sits one cascode Vgs plus about 0.15 V from its rail, which keeps
* the sources just in saturation and leaves the rest of the supply to vtune_i.
xbiasnsrc vcn gp vdd vdd sg13_lv_pmos w=48u l=2u ng=6
xbiasn vcn vcn vss vss sg13_lv_nmos w=2u l=1u ng=1
xbiaspsrc vcp itrim vss vss sg13_lv_nmos w=16u l=2u ng=2
xbiasp vcp vcp vdd vdd sg13_lv_pmos w=16u l=1u ng=2

* gate isolation, always on, as in cpp
xisopn gup vdd gp vss sg13_lv_nmos w=1u l=0.13u ng=1
xisopp gup vss gp vdd sg13_lv_pmos w=2u l=0.13u ng=1
xisonn gdn vdd itrim vss sg13_lv_nmos w=1u l=0.13u ng=1
xisonp gdn vss itrim vdd sg13_lv_pmos w=2u l=0.13u ng=1

* up source and steering
* Both switches of a pair are off for a moment at each edge, and the current
* that piles up on psw or nsw then splits between out and dump. The dump
* switches are made 5/4 of the out switches, which balances that split at both
* edges near the middle of the tuning range.
xupsrc srcup gup vdd vdd sg13_lv_pmos w=48u l=2u ng=6
xupcas psw vcp srcup vdd sg13_lv_pmos w=48u l=0.5u ng=6
xupon out upb psw vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; about 50 mV drop at 15 uA
xupoff dump up psw vdd sg13_lv_pmos w=5u l=0.13u ng=1

* down source and steering
xdnsrc srcdn gdn vss vss sg13_lv_nmos w=16u l=2u ng=2
xdncas nsw vcn srcdn vss sg13_lv_nmos w=32u l=1u ng=4
xdnon out dn nsw vss sg13_lv_nmos w=4u l=0.13u ng=1
xdnoff dump dnb nsw vss sg13_lv_nmos w=5u l=0.13u ng=1

* dump follower
* Two five-transistor followers, one on an NMOS pair and one on a PMOS pair,
* drive the dump node together, so it tracks vtune_i from 0.3 to 0.9 V.
xfntail tailn itrim vss vss sg13_lv_nmos w=16u l=2u ng=2
xfnin mirn out tailn vss sg13_lv_nmos w=4u l=0.5u ng=1
xfnfb dump dump tailn vss sg13_lv_nmos w=4u l=0.5u ng=1
xfnload mirn mirn vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xfnloado dump mirn vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xfptail tailp gp vdd vdd sg13_lv_pmos w=48u l=2u ng=6
xfpin mirp out tailp vdd sg13_lv_pmos w=8u l=0.5u ng=1
xfpfb dump dump tailp vdd sg13_lv_pmos w=8u l=0.5u ng=1
xfpload mirp mirp vss vss sg13_lv_nmos w=2u l=1u ng=1
xfploado dump mirp vss vss sg13_lv_nmos w=2u l=1u ng=1
xcdump dump vss cap_cmim w=14u l=14u ; 0.3 pF takes the dump current of a cycle

* wire loads
xcwout out vss cparasitic c=10f
xcwpsw psw vss cparasitic c=3f
xcwnsw nsw vss cparasitic c=3f
xcwdump dump vss cparasitic c=5f
.ends cpi
