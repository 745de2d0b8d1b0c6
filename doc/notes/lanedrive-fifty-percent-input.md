# lanedrive: centred for a 50% input

## What was seen

Behind the phase buffers with their duty-cycle loop (commit 3f213f0), which hold their outputs at
49 to 51%, the lane drive of commit df5615b rested at 43.2 to 43.5% at ss and 125 C and at 47.3
to 48.0% at ss and -40 C (note "phasebuf: duty cycle and swing lost at ss and -40 C"). A reduced
deck shows the same without the phase buffers. It drives the whole lane drive from four ideal
pulses of exactly 50% with 30 to 45 ps edges and reads the far lane over the last five periods
of a 4.5 ns run (schematic, nominal sample, not committed):

| Point | Line at lane 4 (s4_0) | Far lane, four phases |
|---|---|---|
| tt, 27 C | 47.1% | 48.30% |
| tt, -40 C | 47.4% | 48.57% |
| tt, 125 C | 47.3% | 47.58% |
| ss, 125 C | 45.5% | 42.97% |
| ss, -40 C | 45.9% | 45.80% |
| ff, -40 C | 48.4% | 48.84% |
| ff, 125 C | 48.4% | 48.16% |
| ss, -40 C, bcs passives | 46.4% | 47.08% |

## Cause

The spine driver had the P to N ratio of the old phase buffer's output stage (1.375), chosen so
that its rise-fall imbalance would cancel that buffer's. Behind a 50% input nothing cancels it,
and its slow rising edge into about 210 fF of line and taps takes 2.5 to 4.5 points off the
lines. At ss and 125 C the lane buffer's middle nodes then swung only 81% of vdd against the
cross-coupled pair, and the far lane fell to 43%.

## Fix

The driver PMOS goes from 33 to 44 µm, which brings the lines to 48.2 to 49.7% at every point.
The lane buffer's first stage goes from 4/8 to 6/12 µm with the pair kept at half of it (3/6 µm),
so the middle nodes swing fully at ss and 125 C, and the output PMOS goes from 28 to 29 µm to
centre the far lane. Sizes tried in the reduced deck (driver and lane buffer, N/P in µm):

| Driver | First stage | Pair | Output | Far lane over the eight points |
|---|---|---|---|---|
| 24/33 | 4/8 | 2/4 | 16/28 | 42.97 to 48.84% (as built) |
| 24/44 | 4/8 | 2/4 | 16/28 | 47.72 to 49.99% |
| 24/44 | 4/8 | 2/4 | 16/34 | 50.46 to 51.97%, drift 0.23 ps at ss, 125 C |
| 24/44 | 4/8 | 3/6 | 16/34 | 50.28 to 52.49%, 2.4 ps spacing at ss, 125 C |
| 24/44 | 6/12 | 3/6 | 16/34 | 50.72 to 51.93% |
| 24/44 | 5/10 | 2.5/5 | 16/31 | 49.82 to 51.06% |
| 24/48 | 6/12 | 3/6 | 16/30 | 50.26 to 51.32% |
| 24/44 | 6/12 | 3/6 | 16/30 | 49.69 to 50.72% |
| 24/44 | 6/12 | 3/6 | 16/29 | 49.27 to 50.39% (kept, commit 96e811b) |

The kept sizes give a spread of 1.1 points over the eight points against 5.9 before. The pair
still turns a duty difference between I and Q lines into spacing error. With the I lines at 49%
and the Q lines at 51%, the far lane reads 4.2 to 4.3 ps at tt, ss and ff.

## Results behind the looped phase buffers

The phase buffer of commit 3f213f0 stands in for the upstream buffer in the working tree only.
`signoff sim signoff/akaquadclock.toml lanes --corner tt,ff --samples 0 -j 1` and `signoff sim
crossings/akaquadclock.toml lanes --corner ss_passive_bcs --at temp=-40 --samples 0 -j 1` were
run on the lane drive of commit 96e811b (schematic lanes behind the extracted divider, nominal
sample). The ss decks come from the same command with `--corner tt,ss,ff`, run with a 30 µm
output PMOS and then in ngspice with the lane drive of commit 96e811b put in their place.

The stand-in's loops have not settled by the end of the bench's 12.5 ns, so the same decks were
run on in ngspice to a later stop and the post script read the last two windows there:

| Point | Stop | Duty, four phases | Spacing error | Drift | Swing | Power a lane |
|---|---|---|---|---|---|---|
| tt, 27 C | 12.5 ns | 50.07 to 50.64% | 1.02 ps | 0.506 ps | 105.8% | 5.93 mW |
| tt, -40 C | 12.5 ns | 50.28 to 50.84% | 0.98 ps | 0.519 ps | 107.0% | 5.90 mW |
| tt, 125 C | 12.5 ns | 49.82 to 50.35% | 0.99 ps | 0.486 ps | 104.3% | 6.02 mW |
| ff, -40 C | 12.5 ns | 49.94 to 50.13% | 0.48 ps | 0.210 ps | 105.7% | 6.38 mW |
| ff, 125 C | 12.5 ns | 49.63 to 49.81% | 0.49 ps | 0.225 ps | 103.8% | 6.61 mW |
| ss, -40 C, bcs passives | 12.5 ns | 51.35 to 51.84% | 3.87 ps | 2.148 ps | 109.8% | 4.94 mW |
| tt, 27 C | 25 ns | 50.31 to 50.39% | 0.27 ps | 0.005 ps | 105.7% | 5.93 mW |
| ff, 125 C | 25 ns | 49.68 to 49.72% | 0.23 ps | 0.001 ps | 103.8% | 6.61 mW |
| ss, 125 C | 30 ns | 49.90 to 49.98% | 0.30 ps | 0.013 ps | 103.7% | 5.20 mW |
| ss, -40 C | 40 ns | 51.29 to 51.35% | 0.26 ps | 0.007 ps | 108.5% | 5.26 mW |
| ss, -40 C, bcs passives | 40 ns | 51.48 to 51.58% | 0.31 ps | 0.0003 ps | 109.7% | 4.91 mW |

Once the phase buffers have settled, every duty, spacing, settling and swing row of the far lane
holds at all nine points, ss at -40 C with bcs passives included, where the far lane swung 15.7%
before. Inside the bench's 12.5 ns the settling row is missed everywhere and the ss points miss
every row, because the stand-in's loops still move (at ss and -40 C its outputs go from 53/45%
at 11 ns to 49.2 to 49.4% at 25 ns). That belongs to the phase buffer, not to the lane drive.

At ss and -40 C the far lane sits 1.3 to 1.6 points above the reduced deck, because the phase
buffers settle at 49.2 to 49.4% there and the lane drive inverts an odd number of times. The
lane power at tt rose from 5.41 to 5.93 mW with the wider first stage.

## Mismatch, untrimmed

`signoff sim signoff/akaquadclock.toml lanes --corner tt --samples 10 -j 2` at commit 96e811b,
behind the same stand-in, read inside the bench's 12.5 ns: the far lane's spacing error is 0.70
to 6.40 ps (8 of 10 over 3 ps), its duty 48.12 to 52.11% (one value of 40 outside) and its drift
0.002 to 1.04 ps. The lane drive alone does not meet the mismatch rows, as note "lanedrive:
quadrature and duty over mismatch" predicts, and the correction of note "lanedrive: trim,
detector and calibration of each lane" follows from it.

## Behind the buffer pairs

The buffer pairs (note "phasebuf: complementary pairs") replaced the stand-in. Behind them the far
lane sits higher at ss and -40 C than behind the stand-in, because the Q pair gives 49.3% there
and the lane drive inverts. `signoff sim signoff/akaquadclock.toml lanes --corner C --at
temp=-40,125 --samples 0 -j 2` (schematic lanes and buffers behind the extracted divider, nominal
sample) gave for three output PMOS widths:

| Output PMOS | tt, -40 and 125 C | ss, -40 C | ss, 125 C | ff, -40 and 125 C |
|---|---|---|---|---|
| 29 µm | 50.18 to 50.69% | 50.62 to 52.78% | 49.76 to 50.17% | 49.92 to 50.31% |
| 27 µm | 49.59 to 50.16% | 49.86 to 51.92% | 48.86 to 49.34% | 49.50 to 49.94% |
| 26 µm (kept) | 49.27 to 49.88% | 49.40 to 51.47% | 48.37 to 48.75% | 49.27 to 49.74% |

With 26 µm every duty, spacing and swing row of the far lane holds at the six points, with the
spacing error at most 1.45 ps (ss, -40 C). The ss and -40 C run is still settling at the end of
the bench (drift 0.023 ps against the 0.02 ps that lanes_settling holds at the corners' own
temperatures), so its figures carry about that much uncertainty. The bench now reads one window
later, which gives 0.006 ps there (note "lanes: reading a settled far lane at ss, -40 C and
1.14 V").
