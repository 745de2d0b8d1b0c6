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

Attempts 1 to 3 replaced the divider in circuits/vco.sp with a new block (vbias and vbn from a
flipped voltage follower, whose PMOS follower sets vbias about two source-gate voltages above
ground and whose pass device feeds it from vdd) and were run with `signoff sim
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
attempt 3 damps the loop (in an AC run its output impedance peaks near 125 Ohm, close to the old
divider's), but it also slows the recovery from the start-up and from each vtune step, and then no
corner settles.

Raw runs between the bench attempts, with 15 ns stairs, suggest that the row is within reach
once the bias settles. A variant of attempt 3 with vbias at 0.96 V at tt and 20 pF behind 50 Ohm
gave +6 MHz/V at tt and -80 MHz/V at ff, and at attempt 3's level -114 and -144 MHz/V, while the
supply stairs at ss drifted in both.

Attempts 4 to 6 dropped the loop. Each held vbias with a plain PMOS source follower (bulk tied to
its source, gate on an RC-filtered ground-referenced level) fed from vdd by a wide PMOS current
source, fed the tail mirror from vbias through 7.8 kOhm, and took vbn from a divider of vbias.
They were run with the same command on commit e999d4f plus the change (schematic, extracted
qdiv), with raw ngspice decks in between that ran the bench's deck with only the end points or
only the target staircase. The static supply rejection is dV(vbias)/dV(vdd) from .op at 30 mV
either side of the corner's supply.

| Attempt | Change | tt | ss | ff |
|---|---|---|---|---|
| 4 | Follower 200/0.13 um. Its gate level is a diode-connected NMOS and 2.4 kOhm, fed from vbias through 9.3 kOhm (a self-biased level), with 3 uA from ib to leave the zero-current state. Source 800/1 um, about 0.37 mA at tt. vbias 0.85 V at tt, 0.82 V at ss and ff. Coil 1.05 nH | pushing -49.5 MHz/V (vtune_p following -11.9), fmin 6.748, fmax 7.934 GHz, overlap 405%, target band 4 | -197.3 (-35.5), 6.766, 8.064 GHz, 325%, band 4 | -23.8 (+72.0), 6.766, 7.844 GHz, 454%, band 6 |
| 5 | The gate level from a PTAT current instead: a beta multiplier (K = 8, NMOS cascode, start-up) into 1.0 kOhm on a diode-connected NMOS, no path from vbias back to the level. vbias 0.79 V at tt, 0.85 V at ss | no figure: band 6 at 0.9 V reads 7.35192, 7.35349, 7.35499 GHz | -174.3 (-5.2), 6.720, 8.028 GHz, 351%, band 3 | not run |
| 6 | As 5 with the follower 400/0.13 um, its source at 0.78 mA at tt (19 times the PTAT current) and the vbn divider at 0.9 and 4.1 kOhm. Coil 1.05 nH | -44.0 (+33.6), 6.817, 8.002 GHz, 381%, band 5 | -134.0 (-11.1), 6.692, 8.010 GHz, 378%, band 3 | no figure: the middle of band 7 lies at 7.10 GHz, above 7.04 GHz |
| 6 | As above with a 1.10 nH coil (4.52 Ohm for Q = 11) | -89.0 (+74.9), 6.662, 7.814 GHz, 374%, band 3 | -206.6 (-14.6), 6.540, 7.823 GHz, 362%, band 1, the row missed | +21.9 (+83.9), 6.741, 7.790 GHz, 379%, band 6 |

Attempt 4 used a 0.1/1 um seed device, under the kit's least width of 0.15 um. A 0.15/1.5 um device
gives the same operating point within 0.5 mV (.op at the three corners) and was used from then on.
Before attempt 4 had its coil, two versions of it ran at ss with the 0.98 nH coil. A 120 um
follower put vbias at 0.87 V and printed -241.1 MHz/V in band 5, a 200 um one 0.82 V and -149.0
MHz/V in band 6. The higher level has less headroom over the source, and its rejection fell from
1:31 to 1:23.

Attempt 4 met every vco row at all three corners, but its level falls by about 1.5 mV/K, because
both gate-source voltages in it fall with temperature. The vco_hold bench at tt then printed no
hold_margin_pct. Band 4 at vmid read 7.178 GHz at -40 C and 7.601 GHz at 125 C, 5.9% apart,
where band 3 drifted by about -2.3% with the divider bias (vco: integral reach lost as the die
warms after a cold lock, Cause). No band of the hot table lay within reach of 7.04
GHz, so `pllmeas hold` had nothing to judge. The self-biased level also had a second operating
point near 0.2 V at tt and -40 C (found by .op with a nodeset and by a DC sweep of vdd from 0 V),
which the 3 uA seed did not leave.

Attempt 5 fixed the temperature slope. At tt band 4 read 7.4638 GHz at -40 C and 7.4553 GHz at
125 C at vmid (-0.11%), from the stairs of the vco_hold run whose post stopped on the stair above.
Its 0.6 V vtune_i stairs settled too slowly. At each such step vbias took about 10 mV from the
gate network and came back over several ns, and vbn, behind 1.5 kOhm, recovered as slowly. Attempt 6
doubles the follower's width and current, which takes the output impedance at vbias to about
80 Ohm up to 100 MHz (an AC run gives 150 to 190 Ohm for the old divider's network), and lowers
the source impedance of vbn to about 750 Ohm. At tt the end points then settle with ratios of
0.63 to 0.88 between successive window changes, against the limit of 0.9, where the divider
gave 0.66 to 0.73. With its lower level the bands rose, and at ff and -40 C the lowest band moved
above 7.04 GHz, which the 1.10 nH coil takes back.

| Static figure of attempt 6 | tt | ss | ff |
|---|---|---|---|
| vbias at -40, 27 and 125 C (V) | 0.836, 0.812, 0.786 | 0.925, 0.900, 0.868 | 0.753, 0.732, 0.714 |
| supply rejection at the bench's temperature | 1:25 | 1:11 | 1:37 |
| supply rejection at -40 and 125 C | 1:27, 1:18 | 1:17, 1:11 | 1:37, 1:24 |

The rejection at ss and 125 C misses the 1:20 aimed for. There the source has 0.24 V across it at
the low supply step, and per 60 mV the PTAT current moves by 1.5% and the source current by 4%. An
.op with vbias forced to 0.1 V, and a DC sweep of vdd from 0 V, reach the same operating point at
all nine combinations of tt, ss, ff and -40, 27, 125 C, so the start-up holds. With vbias and vbn
held by ideal sources at 0.81 and 0.66 V, the target staircase at ss in band 4 printed -62.6 MHz/V,
which is the part that no gate bias at this level removes.

With the 1.10 nH coil the other benches printed, with the same command form (`signoff sim
signoff/akaquadclock.toml BENCH --corner C --samples 0 -j 1`):

| Bench, figure | tt | ss | ff |
|---|---|---|---|
| vco_hold, hold_margin_pct | -59.1 (cold lock -56.1, hot lock -59.1, band 7 at 7.110 GHz) | no figure: at -40 C band 4 at 0.9 V reads 7.28307, 7.28401, 7.28506 GHz | -139.4 (cold lock -139.4, hot lock -112.0, band 7 at 7.205 GHz) |
| pfdcp, reference_spur and cal_margin | not run | -58.95 dBc and 0.0975 V, both rows met, lock-window rows met | not run |
| pfdcp, ripple_fm_tank_mhz and ripple_spur_dbc | not run | 12.33 MHz and -37.5 dBc | not run |

The ss pushing depends on the band that the search ends on. Band 3 read -134.0 MHz/V with the 1.05
nH coil and band 1 read -206.6 MHz/V with 1.10 nH. The ripple at fref is worse than with the
divider (9.99 MHz and -39.3 dBc at ss at commit 53ac16c, below), and its cause was not looked into.
The model bench was not run. The netlist of attempt 6 was not committed.

The changed parts of circuits/vco.sp in attempt 6, for the next try (the rest of the file and the
coil as on main, apart from lcoil and rcoil above):

```
* tail mirror
* The mirror is fed from vbias rather than from ib, so the tail current does not follow the
* supply, and with it the swing.
xdiode itail itail vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ; unit of the 1:60 mirror
xtail tail itail vss vss sg13_lv_nmos w=120u l=0.26u ng=60 ; 2.5 mA ceiling, short for headroom at ss
xibcap itail vss cap_cmim w=25.8u l=25.8u ; 1 pF on the mirror gate
xrtail vbias itail vss rppd w=0.5u l=15u ; 7.8 kOhm, about 40 uA

* gate bias
* The varactor gates sit at vbias, about 0.8 V, from a PMOS follower whose gate is a
* ground-referenced level. A divider of vdd, as before, moves the gates with the supply by more
* than 1 GHz/V. The follower holds vbias without a loop, so a supply or vtune step settles at
* the speed of the gate network. The level is a PTAT drop on top of an NMOS diode, which cancels
* most of the fall of the two gate-source voltages with temperature.

* PTAT current
xpn1 pb1 pb1 vss vss sg13_lv_nmos w=10u l=2u ng=4 ; weak inversion
xpn2 pc pb1 ps vss sg13_lv_nmos w=80u l=2u ng=16 ; 8 times xpn1, about 0.15 V across xprs
xpnc pa ib pc vss sg13_lv_nmos w=20u l=0.5u ng=4 ; cascode, so the current follows the supply less
xprs ps vss vss rppd w=0.5u l=6.8u ; 3.5 kOhm, about 40 uA at tt
xpp1 pb1 pa vdd vdd sg13_lv_pmos w=40u l=2u ng=8 ; long for a low output conductance
xpp2 pa pa vdd vdd sg13_lv_pmos w=40u l=2u ng=8

* start-up
xsu_pull su vss vdd vdd sg13_lv_pmos w=0.15u l=10u ; weak pull-up
xsu_sense su pb1 vss vss sg13_lv_nmos w=0.3u l=1u ; weak, so the kick holds until pb1 is up even at ss and -40 C
xsu_kick pa su vss vss sg13_lv_nmos w=0.5u l=1u

* reference
* The drop across xr2 rises with temperature and the diode falls, so vref is nearly flat.
xpref vraw pa vdd vdd sg13_lv_pmos w=40u l=2u ng=8 ; copy of the PTAT current
xr2 vraw ndio vss rppd w=0.5u l=2u ; 1.0 kOhm, sets the temperature slope of vbias
xref ndio ndio vss vss sg13_lv_nmos w=20u l=1u ng=4 ; weak inversion
xrflt vraw vref vss rppd w=0.5u l=19u ; 9.8 kOhm with 2 pF, about 8 MHz
xcflt vref vss cap_cmim w=36.5u l=36.5u
xib ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1 ; takes the 50 uA of ib and biases the cascodes

* follower current
xcas psrc ib ncas vss sg13_lv_nmos w=10u l=0.5u ng=2 ; holds the sink's drain as vdd moves
xsink ncas pb1 vss vss sg13_lv_nmos w=24u l=2u ng=4 ; 2.4 times the PTAT current
xpdio psrc psrc vdd vdd sg13_lv_pmos w=100u l=1u ng=20 ; 5 um fingers, the model gave a wrong mirror ratio with 25 um
xsrc vbias psrc vdd vdd sg13_lv_pmos w=800u l=1u ng=80 ; 8 times xpdio, about 0.8 mA at tt, wide for headroom at ss

* follower and outputs
xfol vss vref vbias vbias sg13_lv_pmos w=400u l=0.13u ng=80 ; 0.6 mA in weak inversion, about 80 Ohm out up to 100 MHz
xcbias vbias vss cap_cmim w=18.3u l=18.3u ; 0.5 pF
xrmid vbias vbn vss rppd w=0.5u l=1.76u ; 0.9 kOhm
xrbot vbn vss vss rppd w=0.5u l=8u ; 4.1 kOhm, vbn at 0.82 of vbias, low so the pairs' gate bias settles fast
xcbn vbn vss cap_cmim w=18.3u l=18.3u
```

## Fix

None yet. The oscillator keeps its divider bias, and the `vco_pushing` row stays on the pending
list. Attempt 6 settles within the vco bench's windows at tt, ss and ff (the vco_hold bench
left one stair unsettled at ss and -40 C) and holds the row at tt and ff, and at ss with the
1.05 nH coil. It cannot be committed, because the level that a follower can hold under the
1.11 V supply step at ss is about 0.8 V. There the steep part of the lv NMOS cells' C-V curve lies
below vmid, so the bands keep little reach above vmid (band 7 at ff and -40 C tunes by +0.7% from
vmid to 0.9 V and by -4.8% down to 0.3 V), and the hold over temperature fails although the
bands hardly drift.

The divider held the gates at 1.16 V, 0.55 V above vmid, for that reach (vco: integral reach lost
as the die warms after a cold lock, Fix). A ground-referenced bias cannot reach that level with a
source from vdd at ss. The next step is to move the C-V step rather than the bias, so that a
ground-referenced level near 0.8 V gives the reach above vmid. One way is a varactor cell with a
higher threshold than the lv NMOS, for example from the kit's hv NMOS. It was not simulated here,
and its Kv and Q per cell would need a new array. The PTAT-referenced follower of attempt 6 can
then stay as it is, with its static rejection at ss and 125 C (1:11) improved by a cascode on the
PMOS side of the PTAT cell and a source current that does not scale with the PTAT current.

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
