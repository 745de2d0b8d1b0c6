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

## Fix so far

The pfdcp bench now holds vtune_i at the lock point of the corner, so its static phase figure and
mismatch_i_pct describe the point where the loop settles. A pump with a replica-biased dump node
or a cascoded DN source is the next step for the stretch row.
