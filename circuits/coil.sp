* differential tank coil, pi model
.subckt coil p n vss

* series branch
lcoil p mid 1n ; 1.0 nH between the two ends
rcoil mid n 4.11 ; Q = 11 at 7.2 GHz (45.2 Ohm reactance / 11)

* winding capacitance to substrate
cp p vss 15f ; estimate for a 1 nH octagonal coil on top metal
cn n vss 15f

.ends coil
