* Bias with every output but the pump's into the diode of the block that it feeds. The pump's
* output ib_cp is left to the deck, which loads it with the pump or with a diode of its own.
* Each diode is the consumer's input device: 4/0.5 um in two fingers, as in vco, qdiv and cml2cmos.
xbias ib_vco ib_qdiv ib_cmli ib_cmlq ib_cp vdd 0 bias
xdvco ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xdqdiv ib_qdiv ib_qdiv 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xdcmli ib_cmli ib_cmli 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xdcmlq ib_cmlq ib_cmlq 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
