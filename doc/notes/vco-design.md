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

At 7.2 GHz the tank needs about 490 fF differential. The pairs, the divider input and the wire estimates take a large share, so the fixed capacitor is only 34 fF. Bit 0 of the bank is 56 fF on each side with a 21 um switch between the two capacitors, and bits 1 and 2 scale both by 2 and 4. The switches are sized for a Q near 20 at ss. An off switch has its drain and source pulled to vdd by weak PMOS devices, so that its junctions stay reverse biased under the swing.

Each varactor is an array of sg13_lv_nmos cells (w = 4 um, l = 0.18 um, rfmode=1) with its channel on the tuning voltage. The main array has 28 cells a side and the proportional array 13. The gates are AC-coupled through 1.5 pF and biased at 1.0 V, because the C-V step of a gate at the 0.6 V tank common mode would fall below 0.3 V. We give the arrays with m= because the RF model charges a fixed gate resistance to every instance. One large instance with many fingers has a Q of 2 to 5 at 7.2 GHz, while a small cell has 22 to 56.

Both gate bias networks use low resistances (1.5 kOhm, from a 3.6 kOhm divider), because the swing shifts the mean of every AC-coupled gate and the bias must restore it quickly. The time constant is about 4 ns. A vtune step therefore reaches the varactors slightly short and recovers within a few nanoseconds, which the loop does not see.

## Testbench

The vco testbench loads the tank with the real quadrature divider and takes ib from the real bias block, with the unused bias outputs in diode loads. The VCO has its own supply source, so ivco_ma covers the core, its mirror and its bias divider. The deck sweeps every band at vtune_i = 0.3, 0.45, 0.6, 0.75 and 0.9 V with vtune_p = 0.6 V, and then vtune_p = 0.4 and 0.8 V in band 3. Each point is a transient of 160 cycles at 50 steps a cycle, started from the DC point with a 20 mV differential kick, and the last 40 cycles are kept. The post script measures the frequency of v(outp) - v(outn) with pllmeas, writes vco_table.txt (band, vtune_i, frequency in Hz) in the run folder, and lets pllmeas compute the band figures.

| Figure | Meaning |
|---|---|
| fmin_ghz, fmax_ghz, overlap_pct, step_pct | pllmeas bands over the whole table |
| kv_bN_mhz_per_v | slope of band N between 0.3 and 0.9 V |
| vtune_7200mhz_bN | vtune_i at which band N reaches 7.2 GHz, for bands that reach it |
| kvp_mhz_per_v | slope between vtune_p = 0.4 and 0.8 V in band 3 |
| swing_vpp, ivco_ma | differential swing and VCO current in band 3 at 0.6 V |
| swing_min_vpp | least differential swing over the sweep |

A run takes about 3 minutes on one core.

## Results

Schematic with estimated wire loads. The last two columns are crossings of the specification's ranges that are not locked corners, run once with `--at`.

| Figure | tt | ss, 1.14 V, 125 C | ff, 1.26 V, -40 C | ss, 1.14 V, -40 C | ff, 1.14 V, 125 C |
|---|---|---|---|---|---|
| fmin_ghz | 6.505 | 6.449 | 6.544 | 6.510 | 6.532 |
| fmax_ghz | 8.041 | 8.117 | 7.938 | 8.275 | 7.933 |
| overlap_pct | 102 | 71 | 141 | 64 | 124 |
| step_pct | 2.32 | 2.60 | 2.02 | 2.73 | 2.07 |
| Kvi, band 0 to band 7 (MHz/V) | 717 to 477 | 702 to 442 | 722 to 512 | 700 to 474 | 704 to 478 |
| kvp_mhz_per_v | 294 | 284 | 305 | 275 | 294 |
| ivco_ma | 2.52 | 2.29 | 2.73 | 1.63 | 3.06 |
| swing_vpp | 2.00 | 1.82 | 2.09 | 1.49 | 2.05 |
| swing_min_vpp | 1.80 | 1.58 | 1.90 | 1.09 | 1.93 |

At tt, 7.2 GHz is reached in band 3 at vtune_i = 0.48 V and in band 4 at 0.75 V.

The varactors are modelled as drawn cells, but the coupling capacitors' bottom plates are not, and every wire load is an estimate. Another 10% of tank capacitance would lower every band by about 5%, and the bands would still cover 7.04 to 7.36 GHz at every corner, but only 34 fF of fixed capacitance is left to take out.
