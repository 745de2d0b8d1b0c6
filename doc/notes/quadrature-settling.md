# quadrature: reading a settled window

## What was seen

The quadrature bench read its spacing error as the worst quarter interval from 4.17 ns to the
end of an 11.1 ns run (80 input cycles). On the schematic divider the error of the worst sample
was still rising at the end (`doc/notes/ci-cpu-quadrature.md`). On the extracted divider the
early part of that window set the figure instead. The same ten samples (`signoff sim
signoff/akaquadclock.toml quadrature --corner tt --samples 10 -j 2` at commit 5ef86a4), read
again over shorter windows:

| Sample | 4.17 to 11.11 ns (the row) | 8.33 to 9.72 ns | 9.72 to 11.11 ns |
|---|---|---|---|
| 6 (worst) | 1.2960 ps | 1.2366 | 1.2291 |
| 9 | 1.0364 | 0.9705 | 0.9616 |
| 2 | 0.6863 | 0.6331 | 0.6273 |
| 5 | 0.3360 | 0.2803 | 0.2863 |

So the row read up to 0.07 ps of start-up, and the error still moved by up to 0.009 ps between
the last two 5-cycle windows.

## Fix

The run is now 12.5 ns (90 input cycles), and the post script reads two adjacent 5-cycle windows
of the 3.6 GHz phases, 9.72 to 11.11 ns and 11.11 to 12.5 ns. The rows read the last one, and
`spacing_drift_ps`, the difference between the two, is held to 0.02 ps by the project row
`quadrature_settling` (under 1% of the 3 ps row). The lanes bench reads the same windows and
has the same row (`lanes_settling`).

| Figure, 10 samples at tt | before (5ef86a4) | after (942588d) |
|---|---|---|
| spacing error, worst | 1.296 ps (sample 6) | 1.2245 ps (sample 6) |
| duty cycle | 49.380 to 50.330% | 49.384 to 50.331% |
| spacing drift between the last two windows | not read | 0.0013 to 0.0059 ps |
| CPU time of the ten samples | 256 s | 265 s |

Both runs shared the machine with other simulations (load about 7), so the CPU times differ by
less than their spread.
