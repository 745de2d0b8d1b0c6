# vco: varactor C-V step outside the tuning range

## What was seen

With the varactor gates tied straight to the tank, a raw ngspice sweep at tt gave 543 MHz/V between vtune_i = 0.3 and 0.6 V but only 190 MHz/V between 0.6 and 0.9 V, so the upper half of the integral range was nearly dead.

## Cause

An inversion-mode lv NMOS varactor changes its capacitance where the gate sits about one threshold above the channel. With the gate at the 0.63 V tank common mode, that point falls near vtune = 0.25 V, below the range that the loop uses.

## Fix

The gates are AC-coupled to the tank through 1.5 pF and held at 1.0 V (0.83 of vdd) from an rppd divider, which centres the C-V step on vtune = 0.6 V. The curve is now close to linear over 0.3 to 0.9 V.

## Settling of the gate bias

The growing swing shifts the mean of every AC-coupled gate (varactors and, later, the NMOS pair), and the bias network must pull it back. With 20 kOhm gate resistors and a 100 kOhm divider this took about 30 ns, and the frequency read after 40 cycles was up to 0.8% away from its settled value (raw ngspice runs at tt and ff, checked against the same run after 400 cycles). Starting the gates at a different initial condition did not help, because the shift happens while the swing builds.

The gate resistors are now 1.5 kOhm and the divider 3.6 kOhm in all, which brings the time constant to about 4 ns at a cost of about 15% of the tank resistance and 0.4 mW. The vco bench runs 160 cycles and measures the last 40, where the frequency is within about 0.05% of its settled value.

For the loop, the coupling means that a vtune step first reaches the varactors slightly short and recovers with the same time constant. This doublet near 40 MHz lies far above the 3.5 MHz crossover.
