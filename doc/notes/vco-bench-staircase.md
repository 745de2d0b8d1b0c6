# vco: bench too slow for the hold and pushing runs

## What was seen

The `vco` bench ran 42 separate transients a corner, each started from the DC point and run for
160 cycles of the slowest band, and took about 16 CPU-minutes a corner with the stock ngspice.
The hold over temperature needs the whole table again at one or two more temperatures, and the
pushing figure needs four more points, which would have put the bench near 40 minutes a corner.

## Cause

Each point paid for the oscillator's start and for the slow settling of its AC-coupled gates.
After the swing builds, or after any step of vtune_i or of the band, the frequency creeps to its
final value with a time constant of about 6 ns, starting 10 to 15% short of the change. The old
bench waited 120 cycles (about 19 ns) and still read about 0.03% low.

## Fix

The deck now runs one transient per temperature. vtune_i and the band code follow a staircase,
0.3 V, vmid and 0.9 V in each band, with the bands taken in a snake so that a band change happens
at a fixed vtune_i. The staircases are built in the control block from a list of stair codes and
loaded with `alter @source[pwl]`. Each stair lasts 9.3 ns: a 0.3 ns ramp, 3 ns of settling, and
three 2 ns windows. `pllmeas stair` takes the frequency in each window and extrapolates the
exponential approach (Aitken's method). The first stair of a run gets 5 ns more, and the tank
starts with a 100 mV kick, which puts about the energy of the full swing in the coil.

| Run | Temperature | Stairs |
|---|---|---|
| corner table | the corner's own | all 8 bands at 0.3 V, vmid and 0.9 V (ss, ff), or at 0.3 and 0.9 V only (tt) |
| hold table | -40 C (tt, ss) and 125 C (tt, ff) | all 8 bands at 0.3 V, vmid and 0.9 V |
| target band | the corner's own | vmid, vtune_i + 0.1 V, vtune_p + 0.1 V, supply -30 and +30 mV, and both again with vtune_p at half the supply |

At ss and ff the corner's own table is also the hold table at that extreme. The target band is
picked in the control block, from a rough reading of the corner table, as the band whose mean end
frequency lies nearest 32 fref. The time step is a fiftieth of a 7.2 GHz cycle (2.78 ps) in place
of a fiftieth of 8.4 GHz.

Temperatures other than the header's are set with `option temp` after each `reset`. The log's
"Doing analysis at TEMP" lines show -40 and 125 C for those runs, and band 3 at vmid moved from
7.242 GHz at -40 C to 7.078 GHz at 125 C in the first trial at tt, so the option takes effect.

## Check against the old method

Both benches were run once at tt on the same oscillator (commit edf18ea), the old deck of commit
7bedca9 as a plain ngspice run and the new one through `signoff sim`, on the schematic with estimated
wire loads.

| Figure | old method | staircases |
|---|---|---|
| fmin_ghz | 6.6784 | 6.6775 |
| fmax_ghz | 7.9527 | 7.9539 |
| overlap_pct | 545.5 | 544.0 |
| step_pct | 1.2513 | 1.2529 |
| kvp_mhz_per_v | 321 (band 3, 0.4 to 0.8 V) | 347 (band 4, vmid to vmid + 0.1 V) |
| CPU time | 1096 s | 691 s |

Over the 16 band ends the staircase frequencies lie +144 ppm above the old ones on average (rms
212 ppm, from -218 to +387 ppm). The difference is common to all bands, so the step and the
overlap agree to 0.3%.

Five points were also run alone for 60 ns at tt with the new time step, long enough for the gate
bias to settle (the frequency moved by less than 20 ppm over the last 10 ns). Against these, the
staircase reads from -258 to +190 ppm off (rms 163 ppm) and the old method from -262 to +2 ppm.

| Point | 60 ns run (GHz) | staircase | old method |
|---|---|---|---|
| band 0, 0.9 V | 7.95475 | -113 ppm | -262 ppm |
| band 4, 0.3 V | 6.90337 | +190 ppm | -20 ppm |
| band 4, 0.6 V | 7.18561 | -258 ppm | -194 ppm |
| band 4, 0.9 V | 7.51965 | -12 ppm | -218 ppm |
| band 7, 0.3 V | 6.67843 | -137 ppm | +2 ppm |

An error of 250 ppm is 1.8 MHz, or 0.6% of a band's reach and 1.5% of a band step, so neither the
overlap nor the hold margin moves by more than about two points of its percentage.

## CPU time

Stock ngspice on this machine, shared with seven other jobs, user time of the whole `signoff sim`
(two runs at ss and ff on different loads):

| Corner | Stairs | CPU time |
|---|---|---|
| tt | 71 | 691 s |
| ss | 55 | 457 s, 578 s |
| ff | 55 | 560 s (495 s for ngspice alone in another run) |

That is 8 to 11.5 minutes a corner, against about 16 before, but over the 6 minutes a corner that
we aimed at. Shorter stairs do not work. Windows of 1.5 ns, or windows that start 1 ns earlier,
move the extrapolated frequencies by 250 to 400 ppm rms at ss, with errors up to 0.2%, and make
some stairs fail. What is left to cut is the number of stairs. For example, the second
temperature could run only the bands that the search can end on, which saves two or three bands
of 24 stairs, but `pllmeas hold` would then have to prove that a missing band is not one of them.
