# lanedrive: duty cycle at the far lane

## What was seen

The first draft of the lane drive had no spine driver. Each phase buffer drove its Metal4 line
directly, and each lane buffer was a 3/5 um inverter into a 12/20 um output stage, with a
cross-coupled pair of a third of the first stage between the middle nodes of the 0/180 and
90/270 pairs. The lanes bench (a 22 ns run of the same feed, uncommitted) read the far lane
between 12.5 and 15.3 ns:

| Corner | tt | ss | ff |
|---|---|---|---|
| phase buffer output, duty of ck0 (%) | 46.97 | 43.71 | 48.16 |
| far lane, duty over the four phases (%) | 48.89 to 48.92 | 37.1 to 38.9 | 49.64 to 49.69 |
| far lane, spacing error (ps) | 0.245 | 0.248 | 0.288 |

At ss the lane outputs swung only from 0 to 0.46 to 0.54 V, and the middle nodes only from
0.3 to 1.09 V.

## Cause

The phase buffer's output stage is sized for one 100 fF sampler, and the line with four taps
is about 160 fF. Its rising edge, already the slower one, got slow enough at ss that the
phase buffer's output duty fell to 43.7%. At the lane, the weak first stage had to pull its
middle node against the cross-coupled pair with that slow edge at its input, so it never
reached the rails at ss.

## Fix

Each line now has its own driver, 24/33 um. It is 1.5 times the phase buffer's output stage
for 1.5 times its load, with the same P to N ratio, and it inverts, so its rise-fall imbalance
cancels that of the phase buffer at every corner. The lane buffer became 4/8 um into
16/28 um, and the cross-coupled pair half the first stage. Short runs of the same deck (9.7 ns,
read from 7.0 to 9.7 ns, directly in ngspice) compared the driver and the pair:

| Driver (um) | Pair (um) | ss duty (%) | ss spacing (ps) | tt duty (%) | tt spacing (ps) |
|---|---|---|---|---|---|
| 24/40 | 0.8/1.6 | 55.7 to 56.1 | 0.94 | 51.50 to 51.58 | 0.44 |
| 24/40 | 2/4 | 52.8 to 53.5 | 1.02 | | |
| 24/40 | 3/6 | 51.9 to 53.1 | 1.92 | | |
| 24/33 | 0.8/1.6 | 51.0 to 51.4 | 0.85 | 49.28 to 49.37 | 0.45 |
| 24/33 | 2/4 | 50.1 to 50.8 | 0.96 | 49.75 to 49.87 | 0.38 |

The pair trades duty for spacing. It moves the rising edge of one side onto the falling edge
of the other, so the duty difference between ck0 and ck180 (or ck90 and ck270) turns into
spacing error, and at three quarters of the first stage that cost 1.9 ps at ss. The kept
design is the last row.

## Corner and temperature points at commit eb82882 (not landed)

`signoff sim signoff/akaquadclock.toml lanes --corner C -j 2` for tt, ss and ff, each at its own
temperature and at -40 and 125 C (schematic lanes behind the extracted divider, nominal sample).
The swing is (max - min)/vdd of the far lane's outputs over the last window, read from the same
runs' waveforms, because the post script doesn't print it yet. It exceeds 100% where the
outputs ring past the rails.

| Corner, temperature | Duty, four phases | Spacing error | Swing | Drift | Power a lane |
|---|---|---|---|---|---|
| tt, -40 C | 49.57 to 49.64% | 0.278 ps | 107% | 0.0047 ps | 5.98 mW |
| tt, 27 C | 49.19 to 49.31% | 0.332 ps | 106% | 0.0048 ps | 6.01 mW |
| tt, 125 C | 48.80 to 48.98% | 0.419 ps | 104% | 0.0039 ps | 6.09 mW |
| ss, -40 C | no clock | no clock | 0.5% | | 2.99 mW |
| ss, 125 C (its own) | 50.85 to 51.46% | 0.603 ps | 103% | 0.0085 ps | 5.17 mW |
| ff, -40 C (its own) | 49.27 to 49.32% | 0.219 ps | 106% | 0.0031 ps | 6.48 mW |
| ff, 125 C | 48.82 to 48.90% | 0.272 ps | 104% | 0.0044 ps | 6.70 mW |

At ss and -40 C the phase buffers' outputs don't reach the spine drivers' trip point for long
enough, and the lane outputs stay at vdd (note "lanebuf: middle nodes stall at ss"). The duty
rows (48 to 52%) hold at every other point. The aim of 49 to 51% is missed at ss, 125 C (three
phases up to 51.46%) and at tt and ff, 125 C (48.80 and 48.82%).

## With the phase buffer's duty loop (merge of cf88296)

After merging the phase buffer with its duty-cycle loop (commit cf88296) the same commands with
`--samples 0`,
with `--out` for each corner, printed this (schematic lanes behind the extracted divider):

| Corner, temperature | Duty, four phases | Spacing error | Drift | Power a lane |
|---|---|---|---|---|
| tt, -40 C | 47.77 to 48.37% | 1.03 ps | 0.535 ps | 6.06 mW |
| tt, 27 C | 47.48 to 48.10% | 1.07 ps | 0.521 ps | 6.08 mW |
| tt, 125 C | 47.04 to 47.60% | 1.02 ps | 0.500 ps | 6.14 mW |
| ss, -40 C | post script exits, period 263.6 ps | | | |
| ss, 125 C (its own) | 40.03 to 49.67% | 13.7 ps | 9.81 ps | 5.09 mW |
| ff, -40 C (its own) | 48.16 to 48.37% | 0.497 ps | 0.211 ps | 6.56 mW |
| ff, 125 C | 47.60 to 47.79% | 0.503 ps | 0.231 ps | 6.73 mW |

At ss and -40 C the lane outputs now swing fully (109% of vdd), where before they stayed at
vdd, but the far lane's time above vdd/2 moves from 15 to 79% in the early window to 31 to 58%
in the last, and at ss and 125 C from 33 to 53% to 38 to 50%. So the phase buffers' loops
have not settled by the end of the 12.5 ns run, and at tt and ff the drift row is missed by 10 to 25 times. The duty at tt and ff also fell by
about 1.5 points, since the lane buffer was centred on the old phase buffer's output.
The lane drive's spine drivers are 28/38.4 um against the 24/33 um that the loop may have been
tuned with, and that heavier load on the phase buffers' output stage was not checked against
the loop. These rows stay open until the loop settles inside the bench.
