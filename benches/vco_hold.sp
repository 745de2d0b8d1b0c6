akaquadclock vco hold over temperature, loaded by the quadrature divider

.control
* runs at a corner of 125 C, of -40 C and of any other temperature
* At 125 or -40 C the corner's own table is the hold table at that extreme, so only the other
* extreme is added. Elsewhere the band ends at the corner give the band step of the search.
set runs_hot = ( 1 3 )
set runs_cold = ( 1 4 )
set runs_other = ( 2 3 4 )
.endc

.include $ROOT/benches/vco_stairs.inc

.end
