# quadrature: CPU time in CI

The quadrature bench runs only its ten mismatch samples at tt, each an 80-cycle transient at
7.2 GHz (100 steps a cycle) measured over its last 50 cycles. A sample took 19 to 21 CPU seconds
on this machine at a load average of 3 (`signoff sim signoff/akaquadclock.toml quadrature --corner
tt --samples 10 -j 1` at commit a1c97ab, 201 s in all, schematic), about 5.7 CPU-minutes of the CI
run at its rate.

## Shorter runs, not kept

The waveforms of that run were read again with the window ending earlier. The duty cycles move by
at most 0.002%, but the spacing error of three samples still grows at the end of the run, so a
shorter run reads it lower and would ease the row rather than keep it.

| Sample | 4.2 to 5.6 ns | 5.6 to 6.9 ns | 6.9 to 8.3 ns | 8.3 to 9.7 ns | 9.7 to 11.1 ns |
|---|---|---|---|---|---|
| 6 (worst) | 2.8407 ps | 2.8460 | 2.8505 | 2.8540 | 2.8565 |
| 3 | 1.1826 | 1.1913 | 1.1990 | 1.2036 | 1.2070 |
| 5 | 0.5070 | 0.5173 | 0.5255 | 0.5321 | 0.5375 |

Over the bench's own window (4.167 to 11.111 ns) sample 6 gives 2.85665 ps, and cut at 7.639 ns
(55 cycles) it gives 2.84809 ps. The growth slows from 0.0053 to 0.0025 ps per 10 cycles, so the
settled figure of sample 6 lies a little above the printed 2.8566 ps, still under the row's 3 ps.
