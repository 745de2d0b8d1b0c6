# qdiv: sizes for drawn wire loads

## Design

The divider keeps its topology: two CML latches in a toggle loop and a two-stage CML amplifier on
each of I and Q. What is new is the bias. Every tail now takes its gate from one node (tb), and a
small OTA sets tb so that a one-ninth copy of an output amplifier half drops 0.4 vdd across its own
rppd load. The copy has the same load material, an input device held fully on like the steered side
and a tail of the same length, so the swing of every stage follows the loads and the supply rather
than the constant-gm current. The OTA's tail still mirrors ib, which now only biases the OTA.

| Part | Before | After |
|---|---|---|
| latch loads | 425 Ohm (rppd 2 um by 3 um) | 200 Ohm (2 um by 1.27 um) |
| latch track pair | 8 um, 4 fingers | 18 um, 9 fingers |
| latch hold pair | 16 um, 8 fingers | 36 um, 18 fingers |
| latch clock pair | 24 um, 12 fingers | 48 um, 24 fingers |
| latch tail | 112 um, l = 0.5 um, 28 times ib | 220 um, l = 0.3 um, from tb (2.5 mA at tt) |
| first amplifier load | 350 Ohm (4 um by 5.1 um) | 576 Ohm (4 um by 8.6 um) |
| first amplifier pair | 6 um, 2 fingers | 10 um, 4 fingers |
| first amplifier tail | 92 um, l = 0.5 um (1.0 mA) | 56 um, l = 0.3 um (0.73 mA) |
| second amplifier load | 236 Ohm (8 um by 7 um) | 470 Ohm (8 um by 14.2 um) |
| second amplifier pair | 12 um, l = 0.18 um, 6 fingers | 20 um, l = 0.18 um, 10 fingers |
| second amplifier tail | 144 um, l = 0.5 um (1.6 mA) | 72 um, l = 0.3 um (1.0 mA) |
| clock coupling caps | 490 fF (18 um square) | 1 pF (26 um square) |
| clock common mode | 0.79 vdd | 0.70 vdd |
| replica bias | none | reference divider to 0.6 vdd, 4.25 kOhm replica load, 2.22 um input, 8 um tail, five-transistor OTA, 150 fF on tb |

The wire estimates of the design review are on the schematic: 15 fF on each latch output (mp, mn,
sp, sn) and 5 fF on every tail and clock gate (mtail, stail, mtrack, mhold, strack, shold, ia1tail,
ia2tail, qa1tail, qa2tail, ckgp, ckgn). tb carries 10 fF, vref and rep 2 fF each.

## What the wire loads did to the old sizes

The old sizes with the wire estimates (commit 90ca633, schematic) gave the figures below. Note that
the divider bench judges a point by ratio 2 and at least 0.4 V peak-to-peak differential swing on
both I and Q. "none" means that 7.2 GHz did not pass, so the bench found no span. The locked
corners come from `signoff sim signoff/akaquadclock.toml divider --corner X --samples 0 -j 1 --out
/work/runs/qsize/before_div_X`, the crossings from `CROSSING_CORNERS="ss_cold ff_hot_low
ss_passive_bcs ff_passive_wcs" CROSSING_JOBS=4 sh crossings/run.sh qdiv`.

| Corner | Low end (GHz) | fmax_ghz | Least swing at 7.2 GHz (V) | iqdiv_ma |
|---|---|---|---|---|
| tt | 4.00 | 9.10 | 0.54 | 7.69 |
| ss | 4.25 | 7.40 | 0.43 | 7.41 |
| ff | 4.00 | 9.90 | 0.51 | 7.89 |
| ss_cold | none | none | 0.31 | 4.67 |
| ff_hot_low | 6.00 | 8.40 | 0.57 | 10.67 |
| ss_passive_bcs | none | none | 0.38 | 8.74 |
| ff_passive_wcs | 4.00 | 8.60 | 0.49 | 6.19 |

At ss the wire took fmax from 8.70 GHz (the last CI with 3 fF) to 7.40 GHz, under the 8.1 GHz row.
Above 7.4 GHz the swing fell under 0.4 V first, and the latches stopped toggling at 7.8 GHz.

## Results

Commit bfc059c, schematic, same commands with `--out /work/runs/qsize/div_X` for the locked corners.
The divider bench now prints the low end of its span as span_low_ghz (formerly fmin_ghz), and the
project row divider_span_low holds it at 6.4 GHz at most, below the lowest oscillator band.

| Corner | span_low_ghz | fmax_ghz | Least swing at 7.2 GHz (V) | iqdiv_ma |
|---|---|---|---|---|
| tt | 4.00 | 11.60 | 0.83 | 8.96 |
| ss | 4.00 | 9.20 | 0.67 | 7.21 |
| ff | 4.00 | 12.00, the top of the grid | 0.90 | 10.83 |
| ss_cold | 4.00 | 11.10 | 0.83 | 7.15 |
| ff_hot_low | 4.75 | 10.60 | 0.70 | 9.74 |
| ss_passive_bcs | 4.25 | 9.40 | 0.60 | 8.40 |
| ff_passive_wcs | 4.00 | 11.50 | 0.89 | 8.96 |

At ss the top end is set by swing again (9.3 GHz divides by two at 0.38 V), and it is 9.20 GHz
against the review's 9.3 GHz.

The quadrature bench at tt over its ten mismatch samples (`signoff sim signoff/akaquadclock.toml
quadrature --corner tt --samples 10 -j 1 --out /work/runs/qsize/quad_tt`) gives a spacing error of
0.93 to 2.64 ps (worst in sample 8) and a duty cycle of 48.57 to 50.63%. The last CI, with the old
sizes and 3 fF, gave 2.86 ps and 49.03 to 50.89%. The wider amplifier pairs offset less, and the
larger swing makes steeper edges. The divider draws 8.89 to 9.55 mA in this bench.

The divider draws 1.27 mA more at tt than the old sizes (8.96 against 7.69 mA in the divider
bench), which is 1.5 mW at 1.2 V. The top bench was not run. With the 25.5 mW of the last CI the
PLL would come to about 27 mW at tt.

## Oscillator load

The wider clock pairs and the larger coupling caps load the tank more, so every band moves down by
about 2.5 to 3.3%. The vco bench (`signoff sim signoff/akaquadclock.toml vco --corner X --samples 0
-j 1 --out /work/runs/qsize/vco_X`, schematic) gives these figures against those of the last CI.

| Corner | fmin_ghz | fmax_ghz | overlap_pct | target_band |
|---|---|---|---|---|
| tt | 6.513 (6.678) | 7.690 (7.954) | 551 (544) | 2 (4) |
| ss | 6.535 (6.696) | 7.850 (8.111) | 485 (469) | 1 (3) |
| ff | 6.488 (6.660) | 7.509 (7.766) | 610 (581) | 2 (5) |

The rows are still met, but 7.2 GHz now falls in the lower bands and ff keeps only 149 MHz above
7.36 GHz. As `vco-divider-load.md` says, the tank's fixed capacitor must be trimmed again to
recentre the bands. We kept the divider's clock input as it is, because a narrower clock pair or a
smaller coupling cap, which halves the shift, costs 0.3 to 0.8 GHz of fmax at ss (attempts 10 and 11
below).

## Why these sizes

The 15 fF of wire on each latch output slows the latch, so its loads went down to 200 Ohm and its
current up to 2.5 mA, which keeps about 0.5 V of swing. A fast latch races at the low end with the
300 mV sine drive, because both latches are partly transparent while the clock crosses
(`qdiv-low-frequency.md`), so the hold pair stays twice the track pair and both grew to keep the
hold gain. At ss and 1.14 V the three-high latch stack left the tail and the clock pair in triode
with the clock common mode at 0.79 vdd (0.9 V), and the clock then steered the tail only weakly.
Moving the common mode to 0.7 vdd put the clock pairs back into saturation. That widened the band
at both ends, and the racing at ff, 125 C and 1.14 V moved from 6.0 to below 4.75 GHz. The tails
went to l = 0.3 um for headroom, and the wider clock pairs and 1 pF coupling caps keep about 80% of
the drive on the gates.

The amplifiers had too little gain at ss, 125 C, where their pairs could not switch fully on the
latch swing. Wider pairs at less current into larger loads give more swing with less current than
before.

## Attempts

Each attempt is a raw ngspice run of the deck that `signoff sim` wrote for the divider bench at
commit 90ca633, with the qdiv subcircuit replaced, so the bisection and judgement are the bench's
own (schematic).

| Attempt | Change | Result |
|---|---|---|
| 1 | latch at 300 Ohm and 1.6 mA, old bias | swing 0.38 V at 7.2 GHz at ss |
| 2 | amplifier pairs 12 um and 20 um, old latch | swing 0.71 V at ss, but the latch fails from 7.0 GHz |
| 3 | replica bias on the old sizes | ss_cold reaches 8.8 GHz, ss falls to 0.34 V of swing |
| 4 | latch at 200 Ohm, hold 28 um, track 14 um | 9.5 GHz at ss, races at 7.2 GHz at ff_hot_low |
| 5 | as 4 with hold 36 um, track 12 um | ff_hot_low from 5.25 GHz, but 7.6 GHz at ss |
| 6 | as 4 with the hold-side clock devices wider (56 um) | 8.5 GHz at ss, ff_hot_low from 7.0 GHz |
| 7 | clock common mode 0.70 vdd | ff_hot_low from 5.25 GHz, ss swing-limited at 8.5 GHz, ss_passive_bcs 0.38 V |
| 8 | as 7 with 0.4 vdd replica drop, l = 0.3 um tails, track 18 um, hold 36 um | 9.3 GHz at ss, every corner from 4.75 GHz down, 10.18 mA at tt |
| 9 | as 8 with the amplifier tails cut to 56 um and 72 um | 9.2 GHz at ss, 8.96 mA at tt, kept |
| 10 | as 9 with 32 um clock pairs and 490 fF caps | 8.4 GHz at ss |
| 11 | as 9 with 40 um clock pairs and 600 fF caps, or 300 fF caps alone | 8.9 GHz at ss |
