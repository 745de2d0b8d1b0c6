# qdiv: sizes for drawn wire loads

## Design

The divider keeps its topology: two CML latches in a toggle loop and a two-stage CML amplifier on
each of I and Q. What is new is the bias. Every tail now takes its gate from one node (tb), and a
small OTA sets tb so that a one-ninth copy of an output amplifier half drops 0.42 vdd across its own
rppd load. The copy has the same load material, an input device held fully on like the steered
side and a tail of the same length, so the swing of every stage follows the loads and the supply
rather than the constant-gm current. The OTA's tail still mirrors ib, which now only biases the OTA.

| Part | Before | After |
|---|---|---|
| latch loads | 425 Ohm (rppd 2 um by 3 um) | 200 Ohm (2 um by 1.27 um) |
| latch track pair | 8 um, 4 fingers | 18 um, 9 fingers |
| latch hold pair | 16 um, 8 fingers | 36 um, 18 fingers |
| latch clock pair | 24 um, 12 fingers | 32 um, 16 fingers |
| latch tail | 112 um, l = 0.5 um, 28 times ib | 220 um, l = 0.3 um, from tb (2.7 mA at tt) |
| first amplifier load | 350 Ohm (4 um by 5.1 um) | 576 Ohm (4 um by 8.6 um) |
| first amplifier pair | 6 um, 2 fingers | 10 um, 4 fingers |
| first amplifier tail | 92 um, l = 0.5 um (1.0 mA) | 56 um, l = 0.3 um (0.76 mA) |
| second amplifier load | 236 Ohm (8 um by 7 um) | 470 Ohm (8 um by 14.2 um) |
| second amplifier pair | 12 um, l = 0.18 um, 6 fingers | 20 um, l = 0.18 um, 10 fingers |
| second amplifier tail | 144 um, l = 0.5 um (1.6 mA) | 72 um, l = 0.3 um (1.05 mA) |
| clock coupling caps | 490 fF, 10 kOhm to the bias | 490 fF, 5 kOhm to the bias |
| clock common mode | 0.79 vdd | 0.76 vdd |
| replica bias | none | divider to 0.58 vdd, 4.25 kOhm replica load, 2.22 um input, 8 um tail, five-transistor OTA, 150 fF on tb |

The wire estimates of the design review are on the schematic: 15 fF on each latch output (mp, mn,
sp, sn) and 5 fF on every tail and clock gate (mtail, stail, mtrack, mhold, strack, shold, ia1tail,
ia2tail, qa1tail, qa2tail, ckgp, ckgn). tb carries 10 fF, vref and rep 2 fF each.

## What the wire loads did to the old sizes

The divider bench counts a point when I and Q run at exactly half the input with at least 0.4 V
peak-to-peak differential swing. With the old sizes and the wire estimates (commit 90ca633,
schematic) it gave the figures below. "none" means that 7.2 GHz did not pass, so the bench found
no span. The corners come from `signoff sim signoff/akaquadclock.toml divider --corner X --samples
0 -j 1 --out /work/runs/qsize/before_div_X`, the crossings from `CROSSING_CORNERS="ss_cold
ff_hot_low ss_passive_bcs ff_passive_wcs" CROSSING_JOBS=4 sh crossings/run.sh qdiv`.

| Corner | Low end (GHz) | fmax_ghz | Least swing at 7.2 GHz (V) | iqdiv_ma |
|---|---|---|---|---|
| tt | 4.00 | 9.10 | 0.54 | 7.69 |
| ss | 4.25 | 7.40 | 0.43 | 7.41 |
| ff | 4.00 | 9.90 | 0.51 | 7.89 |
| ss_cold | none | none | 0.31 | 4.67 |
| ff_hot_low | 6.00 | 8.40 | 0.57 | 10.67 |
| ss_passive_bcs | none | none | 0.38 | 8.74 |
| ff_passive_wcs | 4.00 | 8.60 | 0.49 | 6.19 |

At ss the wire took fmax from 8.70 GHz (the last CI, with 3 fF) to 7.40 GHz, under the 8.1 GHz
row. Above 7.4 GHz the swing fell under 0.4 V first, and the latches stopped toggling at 7.8 GHz.

## Results

Commit e1b50f2, schematic, the same commands with `--out /work/runs/qsize/final/div_X`, and
`sh crossings/case.sh qdiv X` for the crossings. The divider bench now prints the low end of its
span as span_low_ghz (formerly fmin_ghz), and the project row divider_span_low holds it at 6.4 GHz
at most, below the lowest oscillator band.

| Corner | span_low_ghz | fmax_ghz | Least swing at 7.2 GHz (V) | iqdiv_ma |
|---|---|---|---|---|
| tt | 4.00 | 11.00 | 0.86 | 9.34 |
| ss | 4.50 | 9.10 | 0.69 | 7.49 |
| ff | 4.25 | 12.00, the top of the grid | 0.94 | 11.28 |
| ss_cold | 4.00 | 10.70 | 0.86 | 7.54 |
| ff_hot_low | 6.00 | 10.30 | 0.70 | 9.97 |
| ss_passive_bcs | 5.75 | 9.40 | 0.59 | 8.69 |
| ff_passive_wcs | 4.00 | 10.70 | 0.92 | 9.34 |

At ss the top end is set by swing (9.2 GHz divides by two at under 0.4 V), and it is 9.10 GHz
against the 9.3 GHz that the review asked for. The low end is closest to its row at ff_hot_low,
where 5.75 GHz races. Below the span at ss_passive_bcs the divider runs at other ratios or stops.

The quadrature bench at tt over its ten mismatch samples (`signoff sim signoff/akaquadclock.toml
quadrature --corner tt --samples 10 -j 1 --out /work/runs/qsize/final/quad_tt`) gives a spacing
error of 0.92 to 2.47 ps (worst in sample 8) and a duty cycle of 48.66 to 50.59%. The last CI, with
the old sizes and 3 fF, gave 2.86 ps and 49.03 to 50.89%. The wider amplifier pairs offset less,
and the larger swing makes steeper edges. The divider draws 9.19 to 9.83 mA in this bench.

The divider draws 1.65 mA more at tt than the old sizes (9.34 against 7.69 mA in the divider
bench), which is 2.0 mW at 1.2 V. The top bench was not run. With the 25.5 mW of the last CI the
PLL would come to about 27.5 mW at tt.

## Oscillator load

The clock inputs load the tank. We measured the fundamental of the current into ckp with a 0.6 V
sine at 7.2 GHz at tt, without the pad capacitance (raw ngspice on the divider deck of commit
90ca633 with the qdiv subcircuit replaced, schematic). The old clock input takes 72 fF a side and the
new one 89 fF. The vco bench (`signoff sim signoff/akaquadclock.toml vco --corner X --samples 0 -j
1 --out /work/runs/qsize/final/vco_X`) and the hold bench (`... vco_hold ...`) give these figures
at commit e1b50f2. The figures in parentheses are those of the README, with the target bands of
`vco-design.md`.

| Corner | fmin_ghz | fmax_ghz | overlap_pct | target_band | hold_margin_pct |
|---|---|---|---|---|---|
| tt | 6.625 (6.678) | 7.869 (7.954) | 558 (544) | 3 (4) | 12.5 (9.0) |
| ss | 6.647 (6.696) | 8.029 (8.111) | 484 (469) | 3 (3) | 15.1 (9.3) |
| ff | 6.604 (6.660) | 7.683 (7.766) | 583 (581) | 4 (5) | 15.7 (8.4) |

Every band moves down by about 1%, and the rows hold with the same or more margin. The pfdcp, top
and loop benches also contain qdiv and were not run again.

A first version had 48 um clock pairs, 1 pF coupling caps and the clock common mode at 0.70 vdd,
which reached 9.2 GHz at ss but took 129 fF a side. That moved every band down by 2.5 to 3.3% (tt
6.513 to 7.690 GHz, target band 2 instead of 4), and vco_hold at ff printed no hold margin because
no band of the cold table lay within the search's offset of the target. Its 10 kOhm gate resistors
with the 1 pF caps also let the gate bias drift for about 10 ns after each change of tank swing, so
one stair of vco_hold at ff did not settle. The 5 kOhm resistors remove that.

## Why these sizes

The 15 fF of wire on each latch output slows the latch, so its loads went down to 200 Ohm and its
current up to 2.7 mA, which keeps about 0.5 V of swing. A fast latch races at the low end with the
300 mV sine drive, because both latches are partly transparent while the clock crosses
(`qdiv-low-frequency.md`), so the hold pair stays twice the track pair and both grew to keep the
hold gain. At ss and 1.14 V the three-high latch stack leaves little room. The tails went to l =
0.3 um, and the clock pairs are wider for a lower gate drop. With 32 um the clock common mode works
best at 0.76 vdd. Lower puts the tails into triode, and higher puts the clock pairs there. The
clock pairs are the one place where speed costs tank capacitance, and they stop at 32 um.

The amplifiers had too little gain at ss, 125 C, where their pairs could not switch fully on the
latch swing. Wider pairs at less current into larger loads give more swing with less current than
before.

## Attempts

Each attempt is a raw ngspice run of the deck that `signoff sim` wrote for the divider bench at
commit 90ca633, with the qdiv subcircuit replaced, so the bisection and judgement are the bench's
own (schematic). The input capacitance is the fundamental of the current into ckp as above.

| Attempt | Change | Result |
|---|---|---|
| 1 | latch at 300 Ohm and 1.6 mA, old bias | swing 0.38 V at 7.2 GHz at ss |
| 2 | amplifier pairs 12 um and 20 um, old latch | swing 0.71 V at ss, but the latch fails from 7.0 GHz |
| 3 | replica bias on the old sizes | ss_cold reaches 8.8 GHz, ss falls to 0.34 V of swing |
| 4 | latch at 200 Ohm, hold 28 um, track 14 um, 40 um clock pairs | 9.5 GHz at ss, races at 7.2 GHz at ff_hot_low |
| 5 | as 4 with hold 36 um, track 12 um | ff_hot_low from 5.25 GHz, but 7.6 GHz at ss |
| 6 | as 4 with the hold-side clock devices wider (56 um) | 8.5 GHz at ss, ff_hot_low from 7.0 GHz |
| 7 | 48 um clock pairs, 1 pF caps, clock common mode 0.70 vdd | ff_hot_low from 5.25 GHz, ss swing-limited at 8.5 GHz |
| 8 | as 7 with 0.4 vdd replica drop, l = 0.3 um tails, track 18 um, hold 36 um | 9.3 GHz at ss, 10.18 mA at tt |
| 9 | as 8 with the amplifier tails cut to 56 um and 72 um | 9.2 GHz at ss, 8.96 mA at tt, 129 fF input, committed as bfc059c |
| 10 | as 9 with 24 um clock pairs, 490 fF caps, 0.79 vdd (the old clock input) | 8.7 GHz at ss, ff_hot_low from 6.25 GHz, 73 fF |
| 11 | as 10 with 32 um clock pairs at 0.72 vdd | 8.7 GHz at ss, 88 fF, hold margin 15.1% at ff |
| 12 | as 10 with 32 um clock pairs at 0.76 vdd and a 0.42 vdd replica drop | 9.1 GHz at ss, 89 fF, kept |
