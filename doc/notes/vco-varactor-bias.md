# vco: varactor C-V step outside the tuning range

## What was seen

With the varactor gates tied straight to the tank, a raw ngspice sweep at tt gave 543 MHz/V between vtune_i = 0.3 and 0.6 V but only 190 MHz/V between 0.6 and 0.9 V, so the upper half of the integral range was nearly dead.

## Cause

An inversion-mode lv NMOS varactor changes its capacitance where the gate sits about one threshold above the channel. With the gate at the 0.63 V tank common mode, that point falls near vtune = 0.25 V, below the range that the loop uses.

## Fix

The gates are AC-coupled to the tank through 1.5 pF and held at 1.0 V (0.83 of vdd) from an rppd divider, which centres the C-V step on vtune = 0.6 V. The curve is now close to linear over 0.3 to 0.9 V.

## Settling of the gate bias

With 20 kOhm gate resistors and a 100 kOhm divider, the mean gate voltage fell by about 80 mV as the swing grew and then crept back with a time constant near 30 ns. The frequency drifted by 0.3% over the first 55 ns, which made a short bench read high. The gate resistors are now 3 kOhm and the divider 2.4 kOhm over 12 kOhm, which brings the time constant to about 12 ns at a cost of about 6% in tank Q. The vco bench also starts the gates 3% above their bias so that the swing lands them near the final value, and the frequency after 40 cycles is then within 0.05% of its settled value at tt.

For the loop, the coupling means that a vtune step first reaches the varactors about 9% short and recovers with the 12 ns time constant. This doublet near 13 MHz is well above the 3.5 MHz crossover and costs about one degree of phase margin.
