* The oscillator loaded by its divider and converters, tuned by nodes vi and vp and switched by
* band0 to band2, as in the top level. The deck supplies vdd and includes the corner's header and
* netlist. ib_cp goes into a 2/1 um diode that stands for the pump's input mirror.
xbias ib_vco ib_qdiv ib_cmli ib_cmlq ib_cp vdd 0 bias
xcoil tankp tankn 0 coil
xvco tankp tankn vi vp band0 band1 band2 ib_vco vdd 0 vco
xqdiv tankp tankn ip in qp qn ib_qdiv vdd 0 qdiv
xcmli ip in ci0 ci180 ib_cmli vdd 0 cml2cmos
xcmlq qp qn cq90 cq270 ib_cmlq vdd 0 cml2cmos
xcpload ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=1u
