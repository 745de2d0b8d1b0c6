# vco: tuning range pulled low by the divider input

## What was seen

The first vco bench run with the real qdiv as the load gave 6.25 to 7.66 GHz at tt. 7.2 GHz fell in bands 1 and 2 rather than 3 and 4, and the top band only just cleared the 7.36 GHz that the specification requires.

## Cause

The quadrature divider couples its clock through 490 fF capacitors into the gates of its clock pairs. Together with their 10 kOhm bias resistors, this adds roughly 40 fF of differential capacitance to the tank, about 8% of its total. The stand-in used during the first sizing had assumed 50 fF coupling capacitors.

## Fix

The fixed tank capacitor was reduced to recentre bands 3 and 4 on 7.2 GHz with the real divider attached. A later change to the divider input will move the bands again, so the fixed capacitor should be rechecked after any change to qdiv's clock coupling.
