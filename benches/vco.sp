akaquadclock vco tuning and supply pushing, loaded by the quadrature divider

.control
* runs at a corner of 125 C, of -40 C and of any other temperature
* Every corner runs the band ends and the target band. vco_hold keeps its own full tables.
set runs_hot = ( 2 5 )
set runs_cold = ( 2 5 )
set runs_other = ( 2 5 )
.endc

.include $ROOT/benches/vco_stairs.inc

.end
