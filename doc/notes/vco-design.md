# vco: LC oscillator, coil model and tuning bench

The oscillator is a complementary cross-coupled LC tank on a 1.0 nH differential coil. The PMOS pair is tied straight across the tank and sets its common mode near vdd/2. The NMOS pair is driven through 0.7 pF coupling capacitors with its gates biased at 0.65 of vdd, so it can draw its current even when both thresholds are high (ss at -40 C). An NMOS tail, mirrored 1:60 from the 50 uA that the bias block sends into ib, limits the current to 3 mA. The frequency is set by a 3-bit binary bank of cap_cmim capacitors with NMOS switches and by two MOS varactors, one on each tuning path.

## Ports

| Port | Direction | Function |
|---|---|---|
| outp, outn | inout | tank nodes, where the coil and the quadrature divider connect |
| vtune_i | in | integral tuning voltage, main varactor, 0.3 to 0.9 V |
| vtune_p | in | proportional tuning voltage, small varactor, about 0.6 V in lock |
| band0, band1, band2 | in | band code, CMOS levels, a 1 connects that bit's capacitors |
| ib | in | 50 uA from the bias block into the mirror diode |
| vdd, vss | supply | 1.2 V |

Band code 0 is the highest band and code 7 the lowest. The frequency rises with both tuning voltages.

## Tank

The coil subcircuit is a pi model: 1.0 nH in series with 4.11 Ohm (Q = 11 at 7.2 GHz) and 15 fF to vss at each end. It is the only ideal part of the design and stays outside the drawn blocks.

At 7.2 GHz the tank needs about 490 fF differential. The pairs, the divider input, the varactors and the wire estimates take all of it but the bank, so there is no fixed capacitor. Bit 0 of the bank is 30 fF on each side with an 11.5 um switch between the two capacitors, and bits 1 and 2 scale both by 2 and 4. The band step is 1.0 to 1.5% over the corners, small enough that the band search's half-step offset leaves room for the drift over temperature. The switches are sized for a Q near 20 at ss. An off switch has its drain and source pulled to vdd by weak PMOS devices, so that its junctions stay reverse biased under the swing.

Each varactor is an array of sg13_lv_nmos cells (w = 4 um, l = 0.18 um, rfmode=1) with its channel on the tuning voltage. The main array has 48 cells a side, for Kvi near 1.1 GHz/V and a reach of 4 to 5% on either side of vmid, and the proportional array has 13 (Kvp near 320 MHz/V). The gates are AC-coupled through 2.0 pF and biased at 1.16 V, because the C-V step of a gate at the 0.6 V tank common mode would fall below 0.3 V. At 1.16 V the step lies a little above vmid, which keeps reach above vmid when the die warms after a cold lock (see `vco-hold-temperature.md`). We give the arrays with m= because the RF model charges a fixed gate resistance to every instance. One large instance with many fingers has a Q of 2 to 5 at 7.2 GHz, while a small cell has 22 to 56.

Both gate bias networks use low resistances (1.5 kOhm, from a 3.6 kOhm divider), because the swing shifts the mean of every AC-coupled gate and the bias must restore it quickly. After a step of vtune_i or of the band, the frequency settles with a time constant of about 6 ns, starting 10 to 15% short of its final change. This doublet lies far above the 3.5 MHz crossover. The varactor bias is 0.97 of vdd, so the supply pushes the oscillator by 1.3 to 1.7 GHz/V (`vco-supply-pushing.md`).

## Testbench

The oscillator has two testbenches, `vco` for the tuning and `vco_hold` for the hold over temperature. Both load the tank with the real quadrature divider and take ib from the real bias block, with the unused bias outputs in diode loads, and they share their circuit and staircase code. The VCO has its own supply source, so ivco_ma covers the core, its mirror and its bias divider. Each run is one transient in which vtune_i, vtune_p, the band code and the supply follow a staircase, and `pllmeas stair` extrapolates the settled frequency of each stair from three 2 ns windows at its end (`vco-bench-staircase.md`). The corner's table has every band at 0.3 V, vmid and 0.9 V, with vtune_p at vmid (only 0.3 and 0.9 V at tt). In `vco` the last run stays in the band nearest 32 fref and steps the supply, with vtune_p held at vmid or at half the supply. `vco_hold` repeats the table at -40 and 125 C, at the corner's process and supply, where the corner's own table stands for the extreme at its temperature. It also runs the corner's table at tt, because the search's offset is half of the band step at the corner. The post scripts write vco_table.txt, and in `vco_hold` also vco_cold.txt and vco_hot.txt (band, vtune_i, frequency in Hz), in the run folder.

Every figure below is printed by `vco`, except the hold figures, which `vco_hold` prints. Each bench prints swing_min_vpp over its own stairs.

| Figure | Meaning |
|---|---|
| fmin_ghz, fmax_ghz, overlap_pct, step_pct | pllmeas bands over the corner's table |
| kv_bN_mhz_per_v | slope of band N between 0.3 and 0.9 V |
| band_step_pct | step of the two bands whose middles lie either side of 32 fref, in percent of 32 fref |
| target_band | band nearest 32 fref, where the next figures are taken |
| pushing_mhz_per_v | slope over the supply ±30 mV with vtune_i and vtune_p at vmid |
| pushing_vtp_follows_mhz_per_v | the same with vtune_p at half the stepped supply, as the filter holds it |
| swing_vpp, ivco_ma | differential swing and VCO current in the target band at vmid |
| swing_min_vpp | least differential swing over every stair of the bench |
| hold_margin_pct | least share of a band's reach left beyond 32 fref after the die moves between -40 and 125 C, over 32 fref from 7.04 to 7.36 GHz and every band the search can end on (defined in `benches/vco_hold_post.sh`) |
| hold_cold_lock_pct, hold_hot_lock_pct | the same for a lock at -40 C and at 125 C alone |
| hold_band, hold_target_ghz, hold_locked_cold | where the least margin lies |

## Results

Schematic with estimated wire loads, from `signoff sim signoff/akaquadclock.toml vco` at each corner (commit edf18ea).

| Figure | tt | ss, 1.14 V, 125 C | ff, 1.26 V, -40 C |
|---|---|---|---|
| fmin_ghz | 6.678 | 6.698 | 6.661 |
| fmax_ghz | 7.954 | 8.112 | 7.770 |
| overlap_pct | 544 | 498 | 595 |
| step_pct, band_step_pct | 1.25, 1.21 | 1.43, 1.51 | 1.08, 1.04 |
| Kvi, band 0 to band 7 (MHz/V) | 1177 to 939 | 1260 to 972 | 1038 to 846 |
| target_band | 4 | 3 | 5 |
| kvi_target_mhz_per_v | 1234 | 1309 | 1147 |
| kvp_mhz_per_v | 347 | 340 | 313 |
| pushing_mhz_per_v | -1506 | -1729 | -1340 |
| pushing_vtp_follows_mhz_per_v | -1324 | -1551 | -1186 |
| hold_margin_pct | 9.0 | 9.3 | 8.4 |
| hold_cold_lock_pct, hold_hot_lock_pct | 9.0, 14.1 | 9.3, 23.2 | 8.4, 11.1 |
| worst case: band, 32 fref | 6, 7.209 GHz | 7, 7.251 GHz | 6, 7.071 GHz |
| ivco_ma | 2.55 | 2.31 | 2.76 |
| swing_vpp | 1.98 | 1.84 | 2.04 |
| swing_min_vpp | 1.63 | 1.19 | 1.92 |

These runs were made before the bench was split into `vco` and `vco_hold`. The split benches at commit 8ace7cf give the same figures to the digits above, with three exceptions. The pushing figures are -1516, -1742 and -1350 MHz/V with vtune_p held and -1306, -1555 and -1174 MHz/V with it following, because the target run was shortened before the split. kvi_target_mhz_per_v and kvp_mhz_per_v are no longer printed. Each bench prints swing_min_vpp over its own stairs, 1.85, 1.68 and 1.92 Vpp in `vco` and 1.63, 1.19 and 1.92 Vpp in `vco_hold` ("vco: CPU time in CI", section "Split into a tuning and a hold bench").

The bench no longer steps vtune_i and vtune_p in the target band, so kvi_target_mhz_per_v and kvp_mhz_per_v above are from that run only. The model bench gives Kvi and Kvp at the preset (`ci-cpu-vco.md`).

Every worst case is a lock at -40 C in a low band, with vtune_i pushed toward 0.9 V as the die warms.

The varactors are modelled as drawn cells, but the coupling capacitors' bottom plates are not, and every wire load is an estimate. There is no fixed tank capacitor left to take out, so extra parasitic capacitance lowers every band. Another 5% of tank capacitance would lower them by about 2.5%, and the bands would still cover 7.04 to 7.36 GHz at every corner (fmax is 7.77 GHz at ff).
