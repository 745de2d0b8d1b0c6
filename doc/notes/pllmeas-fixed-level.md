# Clock figures read at a fixed level

## What was seen

At ss, -40 C and 1.14 V the lanes bench printed a far-lane clock at 3.6 GHz with 23 to 26% duty and
4.3 ps spacing error, while the lane outputs did not switch at all (design review finding 23). The
trace held 14 mV of ripple at the clock's rate.

## Cause

pllmeas took the crossing level of a single-ended trace at the midpoint of its own minimum and
maximum in the window. Any ripple then crosses that level twice a cycle, so a dead node reads as a
clock, and the duty of a live clock whose swing is not centred on vdd/2 is read at the wrong level.

## Fix

Clock figures are now read at a fixed level: zero for a differential pair and the level given with
`--level` for a single-ended node, which the benches set to vdd/2 for CMOS nodes. A single-ended
trace without a level is bad usage. Before any clock figure is read, the trace must switch at its
level, with two or more crossings in every period of the window, or the command fails with exit 1
and prints nothing. The rule and its gentler form for `lock` are given in the pllmeas README.

Edges that are not read as clocks (the lock detector's flags, and the single detector edges of the
alignment runs of pfdcp, loop and model) are listed with the new `events` command at vdd/2.

## Figures that moved at tt

Schematic runs with the extracted qdiv, `signoff sim ... --corner tt`, of commit df5615b against
commit 2657745. Every tt run of each bench was compared (the -40 and 125 C runs and the ten
mismatch samples where the bench has them). Nothing else printed by these benches moved, apart
from CPU times.

| bench | figure | change | cause |
|---|---|---|---|
| quadrature | cmos_duty_ck0..270_pct | +0.22 to +0.32 points | read at 0.6 V instead of the midpoint |
| lanes | duty_ck0..270_pct | +0.13 to +0.19 points | as above |
| lanes | spacing_error_ps, spacing_early_ps | -0.054 to +0.038 ps | as above |
| lanes | skew_ck0..270_ps | -0.071 to +0.030 ps | as above |
| top | phase_error_at_power_ps | -7.568 to -7.533 ps | refo and fb read at 0.6 V |
| loop | behavioural_driver_delay_ps, behavioural_chain_delay_ps | +0.28 and -0.28 ps | alignment edges read at 0.6 V |
| loop | behavioural_error_ps, behavioural_max_error_ps | -0.085 and +0.164 ps | as above |
| loop | check_peak_error_ps, check_before_ps | +0.035 and +0.039 ps | as above |
| loop | model_error_pct | 14.595 to 14.591% | as above |
| divider, vco, pfdcp | none | | pairs were read at zero before |

New figures at tt: out_duty_pct 47.33 to 47.55% at -40 and 125 C (46.1 to 49.2% over the mismatch
samples), which misses the 48% of outputs_duty_temps, out_spacing_error_ps 0.27 to 0.38 ps,
out_swing_pct 105.7 to 108.4%, fb_ratio 16, lanes swing_pct 103.5 to 106.0%, and slips 0 in the
power window of the top bench.
