# flow: CPU time of the flow bench

The CI must stay under 200 CPU-minutes and used about 157 before the flow bench came, so the bench
has to stay at a few CPU-minutes. Every run below is flow/run.sh on this machine with two threads
(flow, KLayout DRC and both timing sessions), and the detailed router takes about 60% of each.

| Run | What changed | Cells after synthesis | Router iterations | CPU time (s) |
|---|---|---|---|---|
| 1 | first run: ABC for speed, 45% core utilisation | 2873 | 5 | 691 |
| 3 | ABC for area, pins on the top and bottom edges | 2600 | 5 | 519 |
| 4 | one site of padding beside each cell, in global and detailed placement | 2600 | 4 | 417 |
| 5 | as 4 at 35% utilisation | 2600 | 4 | 445 |
| 6 | as 4 at 55% utilisation | 2600 | 5 | 427 |

Run 2 was stopped in the router (`flow-pin-spacing.md`). The area mapping drops about 160 of the
275 buf_1 that the speed script puts in, and the clock still leaves more than 1.5 ns of setup
slack at the slow corner. The padding halves the markers of the router's second iteration
(125 against 273), so it needs one iteration less. The utilisation moves the time by less than the
spread between runs, so it stays at 45%. The bench itself then took 5.1 CPU-minutes at commit
000491e, with the same slacks as run 4, so the time moves with the machine's load.
