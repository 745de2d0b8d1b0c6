# cpi: mismatch at the lock point

## What was seen

The closed loop at tt settled with the feedback edge 24 ps ahead of the reference (loop bench,
final_error_ps = -24.0) while the pfdcp bench, with the integral pump held at vdd/2, gave a static
phase error near 1 ps. In the loop, vtune_i settles at 0.487 V in band 3.

## Cause

The integral pump was trimmed for equal UP and DN currents at 0.6 V. A DC sweep of cpi with 30 uA
on itrim gave UP 2.1% above DN at 0.487 V, 8.3% at 0.3 V and -4.9% at 0.9 V, because the DN
source and its switch lose current at low output voltage. Over the 0.45 ns on-time of the reset
path, 2% alone gives about 10 ps, and switch charge injection at the lower output voltage adds
the rest.

## Attempt

Scaling the reference, the UP source and the DN source to 2 um length with four times the width
made it worse (9% at 0.487 V), because the trim between UP and DN was lost and the DN side still
sloped by 12% over the range. The change was not kept.

A second attempt cut the four steering switches of cpi from 2 um to 0.5 um to reduce their charge
injection. The pfdcp bench at tt still read 44 ps (net charge of -1.26 fC a cycle into the held
output, with UP and DN within 0.3% at DC), so the switches' gate charge is not the main term. The
source nodes of the UP and DN sources swing between the dump diodes and the output each cycle, and
their charge sharing is the next suspect. The change was not kept.

The pfdcp bench was then changed to hold vtune_i at the lock point of the corner, so its static
phase figure and mismatch_i_pct describe the point where the loop settles.

## Third attempt

The pump was redrawn at Ii = Ip/100 (15 uA at code 19). Every source is cascoded, and the
reference branches run at the drain voltages of the outputs, so UP and DN copy itrim over the
whole tuning range. The cascode gates come from diodes that sit about 0.15 V above the source's
Vdsat. The off current goes to a dump node held at vtune_i by two five-transistor followers (one
on an NMOS pair and one on a PMOS pair, so the dump tracks from 0.3 to 0.9 V), and the steering
switches see the same voltage on both sides.

A DC sweep at code 19 gave UP and DN within 1.3% of each other from 0.3 to 0.9 V at tt and within
1.9% at ss. In the held-output lock run, however, the static phase still moved with vtune_i.
The PMOS switches conduct only once their gate is pulled to about 0.2 V (psw sits one switch drop
above vtune_i, and body effect raises the threshold), and the NMOS switches only above about
0.9 V, so both switches of a pair are off for a moment at each edge. The source current piles up
on psw or nsw during that gap and then splits between out and dump, and the split depends on the
slow edges of up and dn (the detector's drivers also carry the large cpp switches) and on where
vtune_i sits. Net charge per cycle into the held output at tt was:

| Switches (out / dump) | vtune_i = 0.48 V | vtune_i = 0.745 V |
|---|---|---|
| 1 um / 1 um | | -0.24 fC |
| 2 um / 2 um | | -0.12 fC |
| 4 um / 4 um | +0.42 fC | +0.01 fC |
| 8 um / 8 um | +1.20 fC | |
| 4 um / 8 um | -0.78 fC | |
| 4 um / 6 um | -0.26 fC | +0.35 fC |
| 4 um / 5 um (kept) | +0.05 fC | +0.20 fC |

With 15 uA a cycle, 0.1 fC is about 7 ps. The 4/5 sizing balances the split near the middle of
the range. The pfdcp bench at tt then printed static_phase_ps = 4.0 (charge_i_fc = 0.057,
mismatch_i_pct = 0.77 at the lock point 0.478 V in band 3, mismatch_i_range_pct = 1.26).
The same sizing gives about 13 ps at 0.745 V, so the figure depends on where the loop settles.

Over the ten mismatch samples at tt (signoff sim signoff/akaquadclock.toml pfdcp --corner tt
--samples 10) the static phase ran from 5.8 to 18.5 ps, and one sample (sample 7, 18.5 ps at
0.509 V in band 3) was over 15 ps. Three samples chose band 4 (lock points near 0.7 V), because
the target sits almost midway between bands 3 and 4 at tt. mismatch_i_pct ran from -2.0 to 3.2%.
At ss and ff without mismatch the bench printed 11.8 ps and 1.8 ps. The stretch row is still
missed, with 18.5 ps as the best worst case so far (58.9 ps before this attempt).

With the oscillator redesigned for the hold over temperature (about 1.2 GHz/V of Kvi and 1.2 to
1.5% band steps) the lock points move, and the clean-clone CI run of `signoff run` printed
7.3 ps at tt without mismatch, 3.3 ps at ss and ff, and 25.8 ps in the worst of the ten samples at
tt. The figure follows the lock point as described above, so the row stays missed.

## Next step

The gap itself should go: local drivers in cpi that turn each switch on before its partner turns
off (make before break), so that no charge piles up on psw and nsw at any vtune_i.
