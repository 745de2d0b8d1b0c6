# vco: supply pushing through the varactor bias

## What was seen

The `vco` bench steps the supply by 30 mV either side of the corner's value in the target band,
with vtune_i held at vmid, and prints the slope. With vtune_p held too the oscillator moves by
-1.51 GHz/V at tt, -1.73 GHz/V at ss and -1.34 GHz/V at ff (`pushing_mhz_per_v`). With vtune_p
at half the stepped supply, as the filter's two 3 kOhm resistors hold it in the loop, the figures
are -1.32, -1.55 and -1.19 GHz/V (`pushing_vtp_follows_mhz_per_v`). The first cut was near
-0.5 GHz/V (akaquadclock design review, finding 15), so the redesign for the hold over
temperature made it about three times worse. The project row `vco_pushing` now holds the first
figure within -200 to +200 MHz/V at every corner, and it is missed.

## Cause

The varactor gates are biased from a resistive divider of vdd, at 0.97 of vdd, while vtune_i
sits on Ci and does not follow a fast supply change. A supply step therefore moves the
gate-to-channel voltage of both arrays by nearly the whole step, and with Kvi + Kvp near
1.5 GHz/V at the target that is almost all of the figure.

Once the gate biases are ideal sources referenced to ground, a residual is left. It comes from
the swing, which grows with the supply and changes the mean capacitance of the varactors over a
cycle, so its sign depends on where the gate bias sits on the C-V curve. Raw ngspice runs of the
oscillator loaded by the extracted divider (commit 5ef86a4, coil 0.98 nH, 15 ns stairs read by
`pllmeas stair`) with ideal vbias and vbn:

| Corner, band | vbias, vbn (V) | Residual pushing (MHz/V) |
|---|---|---|
| tt, 4 | 1.157, 0.781 (today's levels) | +137 |
| tt, 4 | 1.00, 0.781 | -29 |
| tt, 4 | 0.98, 0.765 | -55 |
| tt, 4 | 0.90, 0.78 | -104 |
| tt, 4 | 0.90, 0.70 | -146 |
| ss, 3 | 0.98, 0.76 | -71 |
| ss, 3 | 0.90, 0.70 | -194 |
| ss, 3 | 0.90, 0.70, tail mirror fed from an ideal 50 uA | -78 |

About 60% of the residual at ss comes from the tail current. The bias block's output to the
oscillator moves by about 3.5% for 60 mV of supply, and the swing follows it. A row of
±200 MHz/V therefore needs a gate bias near 1.0 V at ss (where the supply can fall to 1.11 V),
a supply rejection of the bias better than about 20 to 1, and a tail current that does not
follow the supply.

The bias must also stay stiff up to about 100 MHz. A vtune_i step of 0.3 V moves up to about
0.15 pC into each varactor gate (0.5 pF of array times the step), which the old divider returns
to vdd through 130 Ohm. The bench reads each stair in three 2 ns windows from 3 ns after the
step and stops when a stair does not settle exponentially, so any slow tail of the bias shows up
as a bench failure rather than as a figure.

## Attempts

Every attempt replaced the divider in circuits/vco.sp with a new block (vbias and vbn from a
flipped voltage follower, whose PMOS follower sets vbias about two source-gate voltages above
ground and whose pass device feeds it from vdd) and was run with `signoff sim
signoff/akaquadclock.toml vco --corner C --samples 0 -j 1` on commit 5ef86a4 plus the change.
Schematic, extracted qdiv. None of them is committed, because none passes the vco bench at every
corner.

| Attempt | Change | tt | ss | ff |
|---|---|---|---|---|
| 1 | Follower current mirrored from ib (2/1 um), follower 32/0.5 um, pass 16/0.13 um, ref at 0.52 of vbias, 2 pF on vbias. vbias 0.91 V at tt | pushing -307 MHz/V (vtune_p following -135), fmin 6.879, fmax 8.133 GHz, overlap 458%, target band 6 | no figure: the -30 mV stair of the target run reads 7.42814, 7.42684, 7.42551 GHz | no figure: the bands moved up by about 4%, band 7 sits at 7.17 GHz at vmid, above 7.04 GHz |
| 2 | Follower current set from vbias through 27 kOhm and mirrored by 4/2 um devices with an NMOS cascode on vbn, ib only starts it. Coil 1.02 nH. vbias 1.02 V at tt | no figure: band 2 at 0.9 V reads 7.60391, 7.61078, 7.61787 GHz | no figure: the first stair reads 7.25871, 7.26102, 7.26319 GHz | pushing -357 MHz/V (-183), fmin 6.670, fmax 7.821 GHz, overlap 583% |
| 3 | As 2 with ref at 0.52 of vbias (vbias 0.91 V at tt), 40 pF behind 100 Ohm on vbias, the tail mirror fed from vbias through 14 um of rppd, coil 1.04 nH | no figure: the +30 mV stair, 7.22169, 7.22692, 7.23198 GHz | no figure: the first stair, 7.39260, 7.39835, 7.40375 GHz | no figure: the -30 mV stair, 7.12831, 7.12796, 7.12723 GHz |

The static supply rejection of the block was good enough in every attempt (dV(vbias)/dV(vdd) of
0.11 in attempt 1, 0.04 to 0.07 in attempts 2 and 3, from .op at the three corners). The failures
are dynamic. With its pass device within 0.13 to 0.25 V of vdd at ss, a supply step changes the
pass current at once, and the follower's loop takes 5 to 20 ns to pull vbias back. The 40 pF of
attempt 3 damps the loop (in an AC run its output impedance peaks near 125 Ohm, close to the
old divider's), but it also slows the recovery from the start-up and from each vtune step, and then no corner
settles.

Raw runs between the bench attempts, with 15 ns stairs, suggest that the row is within reach
once the bias settles. A variant of attempt 3 with vbias at 0.96 V at tt and 20 pF behind 50 Ohm
gave +6 MHz/V at tt and -80 MHz/V at ff, and at attempt 3's level -114 and -144 MHz/V, while the
supply stairs at ss drifted in both.

## Fix

None yet. The oscillator keeps its divider bias, and the `vco_pushing` row stays on the pending
list. The next step is a gate-bias buffer whose output impedance is low without a slow loop,
for example a wide follower with a few hundred uA into a small capacitor, with the tail mirror
fed from the same ground-referenced level as in attempt 3. The bands then rise by 3 to 4% at
vbias = 0.91 V (tt), which a coil near 1.05 nH takes back.

## Supply ripple

The `pfdcp` bench now puts 10 mV peak at fref on vdd with the oscillator at its lock point,
vtune_i on Ci and vtune_p on Rp and Cp of cpfilter, both pumps idle. It reads the frequency
cycle by cycle from the tank's zero crossings over four ripple periods and fits a sine at fref.
`ripple_fm_tank_mhz` is the peak deviation at the tank, and `ripple_spur_dbc` the sideband at
fref offset on the 3.6 GHz outputs (half the deviation, narrowband FM, amplitude modulation
left out). No row reads it.

On the present oscillator, with its divider bias, `signoff sim signoff/akaquadclock.toml pfdcp
--corner C --samples 0 -j 1` at commit 53ac16c (schematic, extracted qdiv) prints:

| Figure | tt | ss | ff |
|---|---|---|---|
| band, vtune_i at the lock point | 3, 0.565 V | 3, 0.603 V | 4, 0.601 V |
| ripple_fm_tank_mhz, peak deviation at 7.2 GHz | 8.36 | 9.99 | 7.72 |
| ripple_spur_dbc, at 3.6 GHz | -40.6 | -39.3 | -41.1 |

The deviation is about half of what the static pushing predicts (15 MHz for 10 mV at tt).
Above about 40 MHz (1.5 kOhm with about 2.6 pF) the varactor gates follow the tank's common mode
through the coupling capacitors rather than vbias, and the two paths were not separated. The run
adds 43 s of CPU to pfdcp at tt.
