# divider bench: CPU time in CI

## Change

The bench used to sweep 63 input frequencies from 4 to 12 GHz (0.25 GHz steps up to 7 GHz,
0.1 GHz above). Each point is a 48-cycle transient at 50 steps a cycle, judged over its last 24
cycles. In the old runs below the points that toggle form one band at every corner (4.0 to 10.4 GHz
at tt, 5.0 to 8.7 GHz at ss, 4.0 to 11.2 GHz at ff), and every point outside the band fails.

The deck now finds the two edges of that band by bisection over the same grid. It runs 7.2 GHz
first, then bisects for the upper edge, then runs 4 GHz and bisects for the lower edge only when
4 GHz fails. When 7.2 GHz fails, the upper edge is searched from 6 GHz and no fmin is printed. Each
point runs exactly the transient of before. The deck judges it with the rule of the post script
(ratio 1.99 to 2.01 and at least 0.4 V of differential swing on I and Q after 24 input cycles),
written in ngspice vector operations, and the transients save only the six clock and output nodes.

The post script still judges every written point with `pllmeas ratio`. It stops with an error when
the passing points are not one band or when a band edge is wider than one grid step, because then
the deck and pllmeas disagree. A run now takes 8 points at tt and ff and 11 at ss.

fmin_ghz now counts the 7.2 GHz point. The old filter kept points up to 7.2e9 Hz and dropped this
one, whose measured input frequency is 7.2001 GHz. The figure is the same at all three corners.

## CPU time

User plus system time of `signoff sim signoff/akaquadclock.toml divider --corner X --samples 0
-j 1` under `/usr/bin/time`, one run at a time, on this machine at a load average of 6 to 7. Runs
of the same deck differ by up to 10% in CPU time at this load.

| Corner | Before (s) | After (s) | Points before | Points after |
|---|---|---|---|---|
| tt | 462 | 62 | 63 | 8 |
| ss | 478 | 86 | 63 | 11 |
| ff | 512 | 68 | 63 | 8 |

## Figures

Before is the deck of commit 8b970ca, after is this deck, both run with the command above
(schematic). The clean-clone CI run (commit 623d5ae, with the same deck and circuits) printed the
same before values.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| fmax_ghz | 10.3995447 | 10.3995447 | 8.69980299 | 8.69980299 | 11.1994862 | 11.1994862 |
| fmin_ghz | 4.0000 | 4.0000 | 5.0000 | 5.0000 | 4.0000 | 4.0000 |
| iqdiv_ma | 7.715798 | 7.715798 | 7.488092 | 7.488092 | 7.905458 | 7.905458 |

Every waveform file of the new runs is byte for byte the file of the old run at the same
frequency, so fmax keeps its 0.1 GHz resolution. The crossing study reads every written point for
its "ratio 2 from ... to ..." text, which now spans only the points that the search ran.
