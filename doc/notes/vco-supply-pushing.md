# vco: supply pushing through the varactor bias

## What was seen

The `vco` bench now steps the supply by 30 mV either side of the corner's value in the target
band, with vtune_i held at vmid, and prints the slope. With vtune_p held too the oscillator moves
by -1.51 GHz/V at tt, -1.73 GHz/V at ss and -1.34 GHz/V at ff (`pushing_mhz_per_v`). With vtune_p
at half the stepped supply, as the filter's two 3 kOhm resistors hold it in the loop, the figures
are -1.32, -1.55 and -1.19 GHz/V (`pushing_vtp_follows_mhz_per_v`). The first cut was near
-0.5 GHz/V (akaquadclock design review, finding 15), so the redesign for the hold over
temperature made it about three times worse.

## Cause

The varactor gates are biased from a resistive divider of vdd, now at 0.97 of vdd, while
vtune_i sits on Ci and does not follow a fast supply change. A supply step therefore moves the
gate-to-channel voltage of the main array by nearly the whole step, and with Kvi near 1.2 GHz/V at
the target that accounts for most of the figure. The rest comes from the tank's common mode and
the NMOS gate bias, which are also fractions of vdd. vtune_p following the supply pulls the other
way by Kvp/2.

## Fix

None yet. The gate biases have to become ground-referenced, filtered and buffered, so that the
AC-coupled gates still recover within a few nanoseconds. That belongs to the next step of the
oscillator, together with the supply-ripple case of the `pfdcp` bench. A shunt reference fed from
vdd was not tried. With the varactor bias within 0.1 V of the supply at ss its feed resistor would
be small, and an estimate from the output resistance of a Vgs multiplier leaves about 70% of the
ripple on the gates.
