* akaquadclock analog top level
.subckt akaquadclock ref ck0 ck90 ck180 ck270 ctrl_clk fb4 lockwin lockwin_clr
+ band0 band1 band2 ip0 ip1 ip2 ip3 ip4 cp_en vi_hold cal_up cal_dn vdd vss

* bias
xbias ib_vco ib_qdiv ib_cmli ib_cmlq ib_cp vdd vss bias

* oscillator and quadrature divider
xcoil tankp tankn vss coil
xvco tankp tankn vtune_i vtune_p band0 band1 band2 ib_vco vdd vss vco
xqdiv tankp tankn ip in qp qn ib_qdiv vdd vss qdiv

* phase path
xcmli ip in ci0 ci180 ib_cmli vdd vss cml2cmos
xcmlq qp qn cq90 cq270 ib_cmlq vdd vss cml2cmos
xbufi ci0 ci180 ck0 ck180 tap0 tap180 vdd vss phasepair
xbufq cq90 cq270 ck90 ck270 tap90 tap270 vdd vss phasepair

* feedback dividers
xdiv16 tap0 tap90 tap180 tap270 fb vdd vss tspc16
xpresc fb fb4 vdd vss presc4

* detector, pumps and filter
xrefbuf ref refo ctrl_clk vdd vss refbuf
xpfd refo fb up upb dn dnb lockwin lockwin_clr cp_en vdd vss pfd
xcpp up upb dn dnb ip0 ip1 ip2 ip3 ip4 cal_up cal_dn vtune_p itrim ib_cp vdd vss cpp
xcpi up upb dn dnb itrim vtune_i vdd vss cpi
xfilter vtune_p vtune_i vi_hold vdd vss cpfilter

* routes between blocks
xwfb fb vss cparasitic c=15f ; fb across the divider row to the detector
xwref refo vss cparasitic c=10f ; reference route to the detector
xwup up vss cparasitic c=4f ; detector to pumps, placed side by side
xwdn dn vss cparasitic c=4f
xwupb upb vss cparasitic c=4f
xwdnb dnb vss cparasitic c=4f
xwvp vtune_p vss cparasitic c=20f ; tuning lines from the filter to the tank
xwvi vtune_i vss cparasitic c=20f
.ends akaquadclock
