# pfdcp bench

The bench drives the detector from a 60 ps pulse source through 50 Ohm and refbuf, and from a
second source through a copy of the divider's output stage. Every deck takes the supply,
temperature and reference frequency of the corner. The runs below are made in this order.

1. Filter at rest. An operating point of cpfilter with both pumps off gives the rest of vtune_p
   (vdd/2 of the two Rp halves), and a 10 uA step into vtune_p gives its DC resistance.
2. Lock point. One staircase run of the oscillator (vco, coil, qdiv and both cml2cmos, vtune_p at
   the rest) steps through all eight bands at vtune_i = 0.6 V and picks the band nearest 32 fref.
   A second staircase in that band holds 0.6 V and two points 0.15 V and 0.3 V towards the target,
   then raises vtune_p by 0.1 V. A quadratic through the three points gives the lock point and
   Kvi, and the last step gives Kvp.
3. DC currents. Both pumps at codes 0, 19 and 31 with their outputs held, and the integral pump
   swept over 0.3 to 0.9 V at code 19 (mismatch_i_range_pct is the worst UP to DN difference).
4. Alignment. The detector alone, loaded by the gates of the steering switches, gives the delay of
   each clock path, and the feedback source is shifted so the two edges meet at the detector pins.
5. Lock. Eight cycles with both pump outputs held at the lock point. The net charge per cycle into
   the integral output, divided by Ii and added to the pin skew, is the offset at which the loop
   settles (static_phase_ps). The same division for the proportional output is printed as
   static_phase_p_ps for information.
6. Calibration mode. The proportional pump with the loop open and cal_up or cal_dn set, swept
   over vtune_p from 0.2 to 1.0 V at codes 0, 19 and 31, and its current at rest at every code.
7. Filter impedance. An .ac at 3.5 MHz with both pumps on and then both idle, their outputs held at
   the lock point through 1 H chokes.
8. Flag window. One-cycle runs of the detector alone with the reference 400 ps ahead
   (lockwin_offset), then a bisection of the offset to 12.5 ps for the least offset that sets the
   flag (lockwin_window_ps). That is six runs in all.
9. Ripple. Ten cycles of both pumps on cpfilter at the zero-charge offset, and pllmeas takes the
   spur from the last four cycles of vtune_p and vtune_i with Kvp and Kvi.
10. Supply ripple. The oscillator of step 2 in its band, with 10 mV peak at fref on vdd, vtune_i
   on Ci from the lock point and vtune_p on Rp and Cp, both pumps idle. A sine at fref fitted to
   the cycle-by-cycle frequency of the last four ripple periods gives the deviation at the tank
   (ripple_fm_tank_mhz) and the sideband on the 3.6 GHz outputs (ripple_spur_dbc).

A mismatch sample feeds only the static_phase row, so it stops after step 5. Its lock-point
staircase leaves out the 0.3 V point and the vtune_p step, so its lock point is taken on the chord
from 0.6 V to the 0.15 V point. Step 3 takes only code 19 at the rest there.

## Calibration figures

cal_range_low_v and cal_range_high_v bound the range of vtune_p over which the UP and DN
calibration currents stay within 2% of their value at rest, at all three swept codes. cal_swing_v
is the largest current over codes 0 to 31 times the DC resistance of the filter. cal_margin_v is
the smaller of the two distances between rest plus or minus that excursion and the range's edges,
and signoff holds it at 0 V or more (row cal_margin). cal_fraction is the mean calibration current
over Ip at code 19.

## Cost

The lock point used to take a binary band search and a secant search of 40 ns oscillator runs,
seven runs at tt. The two staircases are 43 ns and 63 ns. The oscillator settles with a time
constant of about 6.5 ns after a step of vtune_i, so each vtune_i level lasts 15 ns, while the band
levels, which only pick the nearest band, last 4 ns. A 40 ns run of the oscillator alone at the lock point that the staircases found at tt (band 3,
0.4776 V) gave 7.2021 GHz, 0.029% above 32 fref, which is 3 mV or 0.6% of vtune_i. The ripple run
was cut from 24 to 10 cycles, and the spur at tt moved from -63.37 to -63.44 dBc. The lock and
ripple runs take a 10 ps step limit, which gave
the same zero-charge offset as 5 ps to within 0.1 ps at tt (held-output lock run at 0.745 V) in
38% of the time.

| Run (signoff sim pfdcp, one corner, no samples) | CPU time |
|---|---|
| before, tt | 652 s |
| now, tt | 296 s |
| now, ss | 301 s |
| now, ff | 311 s |

These were measured with /usr/bin/time on the shared 8-core machine while other simulations ran.
The supply-ripple run (step 10) came later. It is 33.7 ns of the loaded oscillator at tt and took
43 s of CPU there on its own.
The later cut for CI, with the samples that run only the lock point, is in
`doc/notes/ci-cpu-pfdcp.md`.

## Results

Schematic, signoff sim pfdcp at each corner with the circuits of this tree.

| Figure | tt | ss | ff |
|---|---|---|---|
| filter_vrest_v, filter_rdc_ohm | 0.600, 1483 | 0.570, 1657 | 0.630, 1328 |
| zp_fc_ohm (both pumps on), zp_fc_deg | 1032, -9.3 | 1174, -11.1 | 852, -7.1 |
| zp_fc_idle_ohm | 1461 | 1621 | 1315 |
| kv_band, kv_vtune_i (V) | 3, 0.478 | 3, 0.711 | 4, 0.503 |
| kvp, kvi (MHz/V) | 279, 685 | 295, 485 | 274, 655 |
| ip_min_ma / ip_ma / ip_max_ma | 0.53 / 1.49 / 2.76 | 0.53 / 1.41 / 1.94 | 0.59 / 1.64 / 3.05 |
| ii_ip_ratio | 0.0100 | 0.0102 | 0.0099 |
| mismatch_p_pct | 0.32 | 3.18 | -2.96 |
| mismatch_i_pct (lock point), mismatch_i_range_pct | 0.77, 1.26 | 0.02, 1.88 | 1.02, 1.50 |
| cal_fraction | 0.0399 | 0.0415 | 0.0385 |
| cal_range_low_v, cal_range_high_v | 0.325, 0.859 | 0.358, 0.795 | 0.274, 0.939 |
| cal_swing_v, cal_margin_v | 0.174, 0.085 | 0.139, 0.079 | 0.166, 0.143 |
| up_width_ps / dn_width_ps | 491 / 426 | 700 / 603 | 351 / 312 |
| lockwin, lockwin_offset | 0, 1 | 0, 1 | 0, 1 |
| lockwin_window_ps | 150 | 212.5 | 112.5 |
| static_phase_ps | 4.0 | 11.8 | 1.8 |
| spur_dbc | -63.4 | -59.1 | -63.3 |

The widths are taken at the detector's up and dn outputs. The up output drives the larger PMOS
steering gates, so its edges are slower and it reads 40 to 100 ps wider than dn, although the
charge the two pumps deliver balances.

## Typical transistors at -40 C and 1.14 V

The detector deck was reported to abort on a time step too small at this point. On the tree of
commit df5615b, with the two new crossings added, it runs to its end every time it was tried
(schematic, extracted divider, no change to the bench):

| Command | Flag decks | lockwin_window_ps | cal_margin_v | CPU s |
|---|---|---|---|---|
| `signoff sim crossings/akaquadclock.toml pfdcp --corner tt_cold_low --samples 0 -j 1` (220 MHz) | 400 to 162.5 ps, six runs | 175 | 85.7 mV | 187 |
| same with `--at fref=225e6` | six runs | 175 | 85.7 mV | 191 |
| same with `--at fref=230e6` | six runs | 175 | 85.7 mV | 191 |
| `signoff sim signoff/akaquadclock.toml pfdcp --corner tt --at temp=-40 --at vdd=1.14 --samples 0 -j 1` | six runs | 175 | 85.7 mV | 213 |
| `signoff sim crossings/akaquadclock.toml pfdcp --corner tt_cold_low --samples 10 -j 2` | the nominal run and the alignment deck of each sample | 175 | 85.7 mV | 903 |

No log of these runs holds "too small" or "aborted", so the bench was left as it is. The
abort could not be traced, and its cause is still open. At 220 MHz the bench prints a spur of
-56.9 dBc, a static phase of 10.3 ps and preset band 7 at 0.592 V. Its supply-ripple run gives
-38.1 dBc against the -50 dBc row, which is the oscillator's supply pushing and not a bench matter.
Over the ten mismatch samples static_phase_ps runs from 2.5 to 48.0 ps, over the 15 ps stretch row
in eight of them.

It was tried once more on commit 9927f3e, with the crossing's own 220 MHz (`signoff sim
crossings/akaquadclock.toml pfdcp --corner tt_cold_low --samples 0 -j 1`, schematic, extracted
divider, 227 CPU seconds). Every deck ran to its end, the six flag decks included, and no log
holds "too small" or "aborted". lockwin_window_ps is 175 as before, so the record stands as it is.
