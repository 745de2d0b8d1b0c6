# pfdcp bench

The bench drives the detector from a 60 ps pulse source through 50 Ohm and
refbuf, and from a second source through a copy of the divider's output stage.
It first measures the delay of each clock path and shifts the feedback source,
so the two edges meet at the detector pins. The pumps then run in lock with
their outputs held at vdd/2. The net charge per reference cycle into the
integral output, divided by Ii and added to the measured pin skew, gives the
offset at which the loop settles, which is printed as static_phase_ps. The
same division for the proportional output is printed as static_phase_p_ps for
information only, because the integral node sets the lock point.

A third run closes the pumps on cpfilter at that offset for 24 cycles, and
pllmeas takes the spur from the last four cycles of vtune_p and vtune_i with
the oscillator gain. The gain comes from a short run of vco, coil and qdiv in
each band at 0.6 V on both tuning inputs, then 0.4 V and 0.8 V on each input
in the band nearest 32 fref (kv_source = 1). Without vco or qdiv in the
netlist the bench uses 300 and 600 MHz/V and prints kv_source = 0.

## Results

These runs used the kit models at each corner with a two-inverter stand-in for
refbuf, because refbuf did not exist yet. They were not run through signoff,
and the mismatch samples were not run.

| figure | tt | ss | ff |
|---|---|---|---|
| ip_min_ma / ip_ma / ip_max_ma (code 0 / 19 / 31) | 0.53 / 1.49 / 2.76 | 0.53 / 1.41 / 1.94 | 0.59 / 1.64 / 3.05 |
| ii_ip_ratio | 0.0201 | 0.0198 | 0.0206 |
| mismatch_p_pct / mismatch_i_pct at vdd/2 | 0.32 / -0.12 | 3.18 / -1.37 | -2.96 / 1.82 |
| comply_up_pct (0.85 V) / comply_dn_pct (0.35 V), code 31 | 93.8 / 94.2 | 89.4 / 94.3 | 96.7 / 93.2 |
| pump_supply_ma | 3.64 | 3.45 | 3.98 |
| up_width_ps / dn_width_ps | 490 / 425 | 700 / 603 | 350 / 311 |
| lockwin / lockwin_offset | 0 / 1 | 0 / 1 | 0 / 1 |
| static_phase_ps | 1.27 | 6.88 | 1.40 |
| kvp / kvi (MHz/V), band | 279 / 560, 3 | 286 / 574, 3 | 247 / 495, 5 |
| spur_dbc | -62.7 | -57.6 | -63.2 |
| run time (s) | 68 | 67 | 71 |

The widths are taken at the detector's up and dn outputs. The up output drives
the larger PMOS steering gates, so its edges are slower and it reads 40 to
100 ps wider than dn, although the charge the two pumps deliver balances.
