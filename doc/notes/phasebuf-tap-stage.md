# phasebuf: tap too weak for tspc16 at ss

## What was seen

The first whole signoff run locked the transistor loop at tt and ff but not at ss (1.14 V, 125 C,
fref 230 MHz, so the tank runs at 7.36 GHz). Ten cycles after cp_en the feedback period grew from
4.35 ns to 6.5 ns and then 8.5 ns, the pumps drove vtune_p and vtune_i to the top, and the loop bench
counted 59 slips. A 60 ns diagnostic run showed the phase-0 tap swinging only 0.2 to 1.18 V, and
the first TSPC stage dividing by three and more once the tank passed about 7.4 GHz. An open-loop
run at ss with vtune_i at 0.95 V (tank at 7.42 GHz) gave fb at 154 MHz instead of 232 MHz.

## Cause

The tap inverter hung off the second stage of the taper, whose edges at ss are slow when the
chain is driven by the real cml2cmos, which gives a near-sinusoidal 0.06 to 1.06 V at 3.7 GHz.
The block check of phasebuf and tspc16 had used ideal pulses with 40 ps edges, which hid it.

## Fix

The tap inverter now hangs off the third stage. The same open-loop run at ss then gave fb at
exactly a 32nd of the tank at 7.42 and 7.63 GHz (bands 3 and 2 at vtune_i 0.95 V), and failed
first at 7.86 GHz (band 1). The tap is now in phase with the input, which tspc16 does not mind.
