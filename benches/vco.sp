akaquadclock vco tuning and supply pushing, loaded by the quadrature divider

.control
* runs at a corner of 125 C, of -40 C and of any other temperature
* At 125 and -40 C the corner's table has vmid as well, as the hold bench's table at that
* extreme does. Both benches then read the band step from the same stairs, so vco_hold uses
* the band_step_pct that this bench prints.
set runs_hot = ( 1 5 )
set runs_cold = ( 1 5 )
set runs_other = ( 2 5 )
.endc

.include $ROOT/benches/vco_stairs.inc

.end
