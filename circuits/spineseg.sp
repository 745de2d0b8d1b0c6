* one 150 um segment of a shielded clock spine line
.subckt spineseg a b vss

* Metal4, 1 um wide between grounded Metal4 shields 1 um away: 0.088 ohm/sq
* (libs.tech/parasitics/itf/sg13g2_typ.itf), 8.948 aF/um2 to substrate, 29.083 aF/um fringe
* and 49.526 aF/um sidewall at 1 um (libs.tech/magic/ihp-sg13g2-extract.tech), so 4.4 ohm and
* 8.3 fF for every 50 um. cparasitic scales by the corner's cap_cpara (0.9, 1.0, 1.1).

* The resistors copy the kit's Rparasitic (value times res_rpara, TC1 of aluminium) as plain
* elements, because signoff refuses Rparasitic in a schematic.

* three pi sections of 50 um
* One section's RC is 0.04 ps against edges of 20 ps and more, so three are plenty.
xc0 a vss cparasitic c=4.15f
r1 a m1 r={4.4*res_rpara} tc1=0.00353
xc1 m1 vss cparasitic c=8.3f
r2 m1 m2 r={4.4*res_rpara} tc1=0.00353
xc2 m2 vss cparasitic c=8.3f
r3 m2 b r={4.4*res_rpara} tc1=0.00353
xc3 b vss cparasitic c=4.15f

.ends spineseg
