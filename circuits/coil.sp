* differential tank coil, pi model
.subckt coil p n vss

* series branch
lcoil p mid 0.98n ; 0.98 nH, centres the bands with the drawn divider on the tank
rcoil mid n 4.03 ; Q = 11 at 7.2 GHz (44.3 Ohm reactance / 11)

* winding capacitance to substrate
cp p vss 15f ; estimate for a 1 nH octagonal coil on top metal
cn n vss 15f

.ends coil
