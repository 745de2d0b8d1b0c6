# vco and vco_hold: decks and CPU time

Both benches are deck benches. signoff runs benches/vco.sp and benches/vco_hold.sp, each of which
names its runs and includes the shared staircase part benches/vco_stairs.inc. The post scripts
(vco_post.sh, vco_hold_post.sh and the shared vco_lib.sh) write no deck or circuit text. They
only read the waveforms with pllmeas and print figures.

The band settling time and the saving of the supply current are now set by each deck
(`band_settle_ns`, `supply_current`). vco keeps 10 ns and the current, so its stairs are unchanged.
vco_hold keeps 10 ns and no longer saves or writes i(vddvco), which none of its figures reads.

## Running a deck by hand at tt

```
signoff sim signoff/akaquadclock.toml vco_hold --corner tt --samples 0 --out build/hand
cd build/hand/spec/vco_hold/tt && SPICE_USERINIT_DIR=../../../spice ngspice -b run.sp
```

The same holds for vco with `vco` in place of `vco_hold`. signoff keeps the start-up file with the
kit's OSDI models in build/hand/spice, not in the run folder, so a plain `ngspice -b run.sp`
stops on "Unknown model type psp103va". run.sp holds the header, the netlist include and the
deck with vco_stairs.inc written out.

## Band changes without extra settling (tried, not kept)

vco_hold was run with no extra settling after a band change (`band_settle_ns = 0`), which takes
its simulated time at tt from 820 to 610 ns. At tt (`signoff sim ... vco_hold --corner tt
--out build/sim-hold-tt -j 1`, schematic with the extracted divider) the 64 stairs moved by 173 ppm
rms (at most 631 ppm, mean -11 ppm) against the clean-clone CI run of commit 0cd6947, and
hold_margin_pct went from 11.2366 to 11.0797, hold_hot_lock_pct from 15.928 to 15.496 and the
band step at 27 C from 1.30384 to 1.30085%. The whole command took 440 CPU seconds against 607 s
for the unchanged bench. At ss the stair after the change from band 1 to band 2 at 125 C did not
settle exponentially (window frequencies 7.12657, 7.12556 and 7.12465 GHz, a ratio of 0.905
against the limit of 0.9), so the bench failed. The off switch charges through its weak pull-up
with a time constant near 20 ns there. The change was taken back.

Giving the 10 ns only after a change that turns a bit off (3 of the 7 changes) would save about
14% of the bench, but commit 0cd6947's note on CI time records that this moved stairs by up to
422 ppm. It was not run again here.

## Shorter stairs, read from the CI waveforms

The stairs of the CI run were read again with pllmeas's Aitken rule (reproduced exactly at the
full length) as if they had ended 1 ns earlier. Against the full reading the stairs moved by
172, 269 and 163 ppm rms at tt, ss and ff (at most 972 ppm), which is beyond the staircase's own
spread, so the stair length stays at 9.3 ns.

## Shaped vtune steps (prototype)

A step of vtune_i starts 10 to 25% short of its frequency change and then creeps with a time
constant near 6 ns, because the gate bias is AC-coupled. In a short trial deck at tt and 27 C
(band 4, 25 ns stairs) a vtune_i step from 0.6 to 0.9 V that overshoots by 33 mV and decays with
5 ns took the tail at the start of the stair from -3995 to -310 ppm. The overshoot that cancels
the tail differs with the direction and the range of the step (about 50 mV from 0.3 to 0.6 V).
The same trial showed 188 ppm between two readings of 0.6 V approached from below and from above
after 25 ns, which is the history that every staircase carries. Shaped steps could shorten the
stairs, but they were not carried into the bench.

## CPU time

User and system time of `signoff sim signoff/akaquadclock.toml vco_hold --corner tt -j 1` under
`/usr/bin/time`, at a load average of 1 to 2:

| Run | CPU seconds |
|---|---|
| vco_hold at tt, commit 0cd6947 | 607.2 |
| vco_hold at tt, no extra band settling (not kept) | 440.4 |

The target of half the vco_hold time is not reached, and vco.sp, vco_hold.sp and vco_stairs.inc are
unchanged on main.

## Figures

No figure changed, because no deck change was landed. A version that let each deck set its band
settling and dropped the supply current column from vco_hold was written, but it was never run after
its last edit, nor with the fault vco_varactor_line planted, so it was left out.
