# phasebuf: a complementary buffer pair for the cold slow corner

## Design

The four single phase buffers are replaced by two pair cells, `phasepair`. One takes ck0 and
ck180 from the I converter, the other ck90 and ck270 from the Q converter. Each path is a
four-stage inverter taper (2/3, 4/6, 8/12 and 16/24 um, N/P, all at 0.13 um) into the 100 fF
sampler, and the tap inverter hangs off the third stage as before. At the first three stages the
two nodes of the pair are tied by a cross-coupled inverter pair a quarter of the stage's size.

The old chain lost duty cycle at ss and -40 C because every node was still moving when the next
edge came, so the shorter pulse got shorter in each stage (note "phasebuf: duty cycle and swing
lost at ss and -40 C"). In the pair the two nodes of a stage must cross together, so a slow edge
in one path is pulled along by the fast edge in the other, and the error no longer builds up down
the chain. The differential crossing of a pair is set by the divider and the converter, which are
symmetric, so the pair only has to keep each single-ended output near that crossing. There is no
loop, so nothing has to settle and the outputs are steady from the first cycles.

The fan-out is about two per stage. That keeps every node of the pair within 0.1 V of the rails
at ss and -40 C, where the old second stage reached only 0.99 V. The first stage stays light, because the
converter's own duty cycle at ss and -40 C falls as its load grows (see the attempts). The
converters are not changed, so the divider sees the same load and its mismatch rows are as before.

## Results

Commit bb4c715, `signoff sim signoff/akaquadclock.toml quadrature --corner C --at temp=-40,125
--samples 0 -j 2` for tt, ss and ff, and `--at temp=27` for tt. Converters and buffers are
schematic, the divider is its extracted layout. Nominal sample.

| Point | Output duty | Output spacing error | Swing | fb_ratio | Divider spacing error, duty | Converter duty (ck0) |
|---|---|---|---|---|---|---|
| tt, 27 C | 50.79 to 50.81% | 0.10 ps | 106.7% | 16 | 0.26 ps, 49.93 to 50.07% | 49.1% |
| tt, -40 C | 50.82 to 50.84% | 0.12 ps | 107.9% | 16 | 0.25 ps, 49.94 to 50.08% | 48.8% |
| tt, 125 C | 50.67 to 50.75% | 0.10 ps | 105.3% | 16 | 0.27 ps, 49.87 to 50.02% | 49.3% |
| ss, -40 C | 49.28 to 50.12% | 0.73 ps | 108.3% | 16 | 0.31 ps, 49.85 to 50.03% | 45.7% |
| ss, 125 C | 50.54 to 50.64% | 0.20 ps | 104.7% | 16 | 0.48 ps, 49.74 to 49.94% | 48.4% |
| ff, -40 C | 50.62 to 50.65% | 0.13 ps | 106.8% | 16 | 0.22 ps, 49.99 to 50.10% | 49.7% |
| ff, 125 C | 50.43 to 50.51% | 0.10 ps | 104.9% | 16 | 0.24 ps, 49.96 to 50.08% | 49.7% |

Every quadrature row holds at the six temperature points, and every output sits inside 49 to
51%. The phase-0 tap swings rail to rail with 50.8 to 52.0% duty (scratch copy of the same decks),
and tspc16 divides by 16 at every point.

Over the ten mismatch samples at tt (`--corner tt --samples 10 -j 2`, commit bb4c715) the
divider rows read 0.30 to 1.22 ps and 49.38 to 50.33%, exactly as before, and the settling drift
0.0013 to 0.0059 ps.

The crossings of the crossing table were run in a scratch copy of the quadrature deck (same
circuit, ngspice, nominal sample): ff_hot_low 50.50 to 50.62%, ss_passive_bcs 50.98 to 51.22% at
125 C and 50.27 to 50.53% at -40 C, ff_passive_wcs 50.46 to 50.49%, tt_cold_low 50.87 to 50.91%,
ff_hot_high 50.43 to 50.51%. The spacing error stays under 0.5 ps and fb_ratio is 16 at all of
them.

The block testbench drives one pair from two ideal complementary pulses with 40 ps edges
(`signoff sim signoff/akaquadclock.toml blocks_phasebuf --corner C --at temp=-40,125 -j 1`,
commit bb4c715, schematic):

| Point | Duty | Output low, high | Delay | Power of the pair |
|---|---|---|---|---|
| tt, -40 C | 51.40% | -0.041, 1.253 V | 147 ps | 3.81 mW |
| tt, 125 C | 51.11% | -0.027, 1.237 V | 155 ps | 3.84 mW |
| ss, -40 C | 51.99% | -0.046, 1.194 V | 193 ps | 3.34 mW |
| ss, 125 C | 51.55% | -0.027, 1.169 V | 200 ps | 3.30 mW |
| ff, -40 C | 50.85% | -0.036, 1.310 V | 112 ps | 4.22 mW |
| ff, 125 C | 50.61% | -0.026, 1.295 V | 121 ps | 4.31 mW |

From an ideal 50% input the pair sits 0.6 to 2.0 points high, the most at ss and -40 C, which is
the offset that makes up for the converter's short high time in the quadrature bench. Note that
51.99% at ss and -40 C leaves almost no room under the block's own 52% criterion of the crossing
table.

## Power

The top bench at tt (`signoff sim signoff/akaquadclock.toml top --corner tt -j 1`, commit bb4c715,
locked, no slips) gives 31.05 mW in all against 29.92 mW before. The two pairs take 3.89 and
3.88 mW against 6.70 mW for the four single buffers, so the buffers cost 1.07 mW more. In the
quadrature deck the buffers draw 6.47 mA at tt against 5.58 mA, and the attempts below show what
each cross-coupled pair costs.

## Mismatch budget

The kit's draws per device are given in the note "lanedrive: quadrature and duty over mismatch". For each device we take the spread of its drive current from the threshold
draw (with a gm/I of about 3 per volt), the mobility draw and the 2 nm length draw, which alone is
1.5% of the current on every instance whatever its width. The sensitivity of the ph0 rising edge
to each device was found by making it 5% wider in one pair at tt (scratch deck, nominal sample).

| Device | Current spread (one sigma) | Edge shift for 5% | Edge spread |
|---|---|---|---|
| stage 1 NMOS, 2 um | 2.9% | 0.93 ps | 0.54 ps |
| stage 2 PMOS, 6 um | 1.7% | 1.14 ps | 0.39 ps |
| stage 3 NMOS, 8 um | 2.0% | 1.07 ps | 0.43 ps |
| stage 4 PMOS, 24 um | 1.6% | 0.48 ps | 0.15 ps |
| devices of the other edge and path, together (estimate) | | up to 0.46 ps | about 0.3 ps |
| cross-coupled devices | 2 to 4% | under 0.05 ps | under 0.05 ps |
| one phase of the pair | | | 0.85 ps |
| converter, measured before | | | 0.8 ps |
| one output phase | | | 1.17 ps |

With 1.17 ps a phase, ten samples give a worst output spacing error of about 1 to 4 ps, with a
median of 2.2 ps. The mismatch run above gives this at the buffers' outputs (no row reads it):

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| converter spacing error (ps) | 1.01 | 0.42 | 0.57 | 1.75 | 1.21 | 1.23 | 1.42 | 1.37 | 1.11 | 2.08 |
| output spacing error (ps) | 2.79 | 3.95 | 4.94 | 2.39 | 2.11 | 1.44 | 3.40 | 2.28 | 2.49 | 5.19 |
| output duty, four phases (%) | 49.8 to 51.8 | 48.8 to 52.2 | 49.3 to 52.1 | 50.4 to 51.2 | 49.2 to 52.2 | 50.2 to 51.4 | 49.5 to 51.6 | 49.9 to 52.1 | 50.5 to 51.7 | 49.8 to 52.4 |

The median is 2.6 ps, close to the budget, and the worst two samples sit in its tail. The old
single buffers gave 2.0 to 6.0 ps and 46.1 to 49.2% over their ten samples (commit df5615b).

Note that the cross-coupled pairs hardly add to the spread. The budget is set by the main
inverters, and there by the length draw, which no width removes, and by the threshold of the 2 um
first-stage NMOS. Doubling the first stage would save about 0.15 ps a phase but load the converter,
whose duty at ss and -40 C then drops. So a four-stage minimum-length taper is near its floor at
about 0.85 ps a phase, and 3 ps at the far lane over ten samples needs either fewer stages on the
whole path or a correction in the lanes.

## Attempts

Every attempt ran the quadrature deck that `signoff sim` writes, in ngspice with the buffer cells
replaced, nominal sample, schematic with the extracted divider. Sizes are N/P in um at 0.13 um,
and the cross-coupled pairs are given as a share of their stage.

| Buffer | tt, 27 C | ss, -40 C | Buffer current at tt | Result |
|---|---|---|---|---|
| four single buffers (commit 08b0613) | 47.64 to 47.71% | 29.96 to 31.23%, 89.4%, no division | 5.58 mA | baseline |
| pair, 3 stages 2, 6, 16 um N, pairs 0.3, 0.3, 0.25 | 49.73 to 49.77% | 50.89 to 53.35%, 1.73 ps | 6.31 mA | second stage reaches only 1.0 V at ss, -40 C |
| same, 3, 8, 16 um N, pairs 0.25 everywhere | | 52.21 to 55.55%, 2.30 ps | | heavier first stage cuts ck0 to 44.6% |
| same without the output pair | | 55.46 to 58.67%, 2.44 ps | | |
| 3, 8, 16 um, converter second stage 3/4.5 um | | no edges, 33% swing | | the converter's first stage cannot drive it |
| pair, 4 stages 2, 4, 8, 16 um N, pairs 0.25 at every stage | 49.80 to 49.83% | 48.38 to 49.25%, 0.74 ps | 7.26 mA | meets every row at the seven points, 48.38 to 50.06% |
| same, no pair at the first stage | 49.69 to 49.78% | 47.50 to 48.26% | 7.16 mA | |
| same, no pair at the output (landed) | 50.79 to 50.81% | 49.28 to 50.12%, 0.73 ps | 6.47 mA | 49.28 to 50.84% at the seven points |
| pairs 0.15 at every stage | 50.14 to 50.18% | 47.59 to 48.35% | 6.67 mA | |
| pairs 0.25 at stages 1 and 3 only | 51.29 to 51.32% | 48.98 to 49.86% | 6.26 mA | |
| pairs 0.15, 0.15, 0.25, none | 50.93 to 50.95% | 48.80 to 49.59% | 6.34 mA | |
| landed, output PMOS 22.4 um | 50.13 to 50.15% | 48.30 to 49.14% | 6.41 mA | shifts every corner alike |
| landed, output pair 0.1 | 50.41 to 50.43% | 48.93 to 49.78% | 6.81 mA | shifts every corner alike |
| pair only at stage 3 | 51.01 to 51.02% | 46.64 to 47.46% | 6.16 mA | too weak at ss, -40 C |
| pairs 0.15, 0.15, 0.15, none | 50.73 to 50.77% | 47.91 to 48.66% | 6.18 mA | |
| landed, with a 1/1.5 um cross-coupled pair on the converter outputs | 50.78 to 50.87% | outputs stall, 48.8% swing | | not taken |
| landed, with a 0.5/0.75 um pair there | 50.78 to 50.84% | 49.72 to 51.39%, 1.37 ps | | ck0 at tt falls to 48.6%, not taken |
| landed, converter second-stage PMOS 5 um | 51.28 to 51.32% | 53.92 to 54.99% | | converter centred (50.9%), outputs not |
| pairs 0.5, 0.25, 0.25, none | | 49.74 to 50.90%, 0.96 ps, and 53.19 to 54.54% with the 5 um converter PMOS | | slope 0.72 |
| pairs 0.5, 0.5, 0.5, none | | 50.02 to 51.47%, 1.10 ps, and 51.38 to 53.21% with the 5 um converter PMOS | 6.49 mA at ss, -40 C | slope 0.31 |

The full sweep of the landed buffer at the seven points gave the figures of the results table.

## What the pair does not do

The pair stops the chain from amplifying a duty error, but at ss and -40 C it does not reject
the single-ended duty error of its input. With the 5 um converter PMOS the converter's outputs
moved from 45.7 to 50.9% at ss and -40 C and the buffer's outputs followed from 49.7 to 54.5%, a
slope of 0.9 (0.28 at tt). The landed buffer therefore relies on the converter's 45.7% at ss and
-40 C and the pair's own offset of about +4 points there cancelling. Both come from the same slow
PMOS edges, so they track over the crossings, as the table above shows. Stronger pairs reject more
(0.5 at the first three stages gave a slope of 0.31) but widened the spread between the I and Q
pairs at ss and -40 C to 50.02 to 51.47% with 1.10 ps and drew 0.58 mA more there, so they were
not taken.

## Open points

- The lane drive was centred for the old buffers' 47.3 to 48.7% at tt and ff, and its spine
  drivers invert, so a higher buffer duty gives a lower lane duty. Behind the pairs the lanes
  bench (`signoff sim signoff/akaquadclock.toml lanes --corner tt --samples 0 -j 1`, commit
  bb4c715, schematic lanes behind the extracted divider) gives the far lane 48.49 to 48.53% with
  0.13 ps at 27 C, 48.77 to 48.80% with 0.08 ps at -40 C and 47.69 to 47.83% with 0.25 ps at
  125 C, against 49.27 to 49.49% before. So lanes_duty_temps is now missed at tt and 125 C until
  the lane drive is set again for a 50% input. Every lane gets a clock, with 103.3 to 105.8% swing.
- At ss and -40 C, where no lane got a clock behind the old buffers, the same bench (`--corner ss
  --at temp=-40 --samples 0 -j 1`, commit bb4c715) now gives the far lane 103.1% swing and
  2.68 ps, but 45.39 to 49.78% duty and a settling drift of 0.026 ps, so lanes_duty_temps and
  the drift there are still missed by the lane drive.
- The divider bench, the noise bench, the model bench's divider chain and the tspc16 block bench
  still instance the single buffer `phasebuf`, which stays in the library for them until they are
  moved to the pair.
