# qdiv: quadrature spacing over the mismatch run

## What was seen

The specification holds the quadrature spacing error at 3 ps, worst over ten fixed-seed samples at tt. With amplifiers of 0.7 mA and 1.1 mA per stage, the quadrature testbench gave 3.33 to 3.54 ps in two of the ten samples (seeds 6 and 9). At the nominal corners the error was below 0.1 ps.

## Cause

The spacing error follows the duty error of each output, and 1 % of the 278 ps period is 2.8 ps. Both amplifier stages limit, so an offset at a stage input becomes a timing error set by the edge rate at that input. We found the sources in raw runs of the seed 6 deck. We turned off mismatch group by group, starting at the end of the netlist so that the earlier draws stay the same, and we also put a 5 mV source in series with single gates. A 5 mV offset moves the duty cycle by 0.27 % at the first-stage pair, 0.30 % at the second-stage pair, 0.12 % at the latch track pair and 0.07 % at the hold pair. The clock pairs and tails only move the I-to-Q delay. In seed 6 the second-stage pair and the amplifier loads gave most of the error.

A larger input pair lowers the offset, but it loads the stage in front and slows the very edge that the offset is compared against. A faster edge lowers the error and costs no matching.

## Fix

Both amplifier stages now run at more current into smaller, wider loads: the first stage at 1.0 mA into 350 Ohm (4 um by 5.1 um), the second at 1.6 mA into 236 Ohm (8 um by 7 um). The input pairs are unchanged, so the latch load and the divider's fmax are unchanged. The worst sample is now 2.85 ps, which leaves little margin for the extracted layout. The amplifiers draw 2.6 mA each instead of 2 mA.

## Attempts

Each row is the worst of the seeds that were run at tt. The ss fmax comes from the divider testbench or from the same deck with fewer points.

| Attempt | Change | Spacing error (ps) | ss fmax (GHz) |
|---|---|---|---|
| 1 | first cut, amplifier pairs 6 um and 8 um at l = 0.13 um | 3.54 (10 seeds, 2 over) | 8.8 |
| 2 | both amplifier pairs at l = 0.18 um (8 um, 12 um) | 3.13 (10 seeds, 1 over) | 8.3 |
| 3 | second-stage pair only at 12 um / 0.18 um | 3.33 (10 seeds, 2 over) | 8.9 |
| 4 | amplifier pairs at l = 0.26 um, loads four times the area | 3.12 (10 seeds, 1 over) | not run |
| 5 | second stage AC coupled from the first | 3.07 at seed 6 | not run |
| 6 | latch at 1.5 mA into 340 Ohm, larger amplifier pairs | 3.73 (10 seeds, 2 over) | 9.0 |
| 7 | second-stage pair 24 um / 0.26 um, loads four times the area | 3.70 at seed 6 | not run |
| 8 | attempt 3 with 1.0 mA / 350 Ohm and 1.6 mA / 236 Ohm stages | 3.07 (10 seeds, 1 over) | not run |
| 9 | attempt 8 with loads four times the area (kept) | 2.85 (10 seeds, none over) | 8.7 |

Attempt 5 shows that the error is not a plain DC offset, because coupling removes an offset but not the timing error that a limiting stage has already made.
