# logic bench: no unholdable band at tt after the tables moved

## What was seen

The CI run of commit d69cc9a failed logic_bench with two failed checks of case band_unholdable_tt:
"a band that cannot hold did not end in cal_fail" and "cal_fail came without a second wait for
lock". The case picked band 0 as the band whose table never meets 32·fref, and the loop locked on
it. With logic_bench failing on its own, the logic_band_compare fault could catch nothing.

## Cause

The parameter files were generated again for the gate-switched pump and the buffer pairs. In the
new tt tables the oscillator sits about 0.4% lower, and at 225 MHz every band comes within 0.2% of
32·fref (band 0 starts at 7.216 GHz, band 7 ends at 7.211 GHz). The case's search for a band that
cannot hold looks at vtune_p = vrest only, while the loop can move vtune_p and the table's ends a
little, so a band 0.2% short of the target still locks. The case had no band that is clearly out
of reach, so its premise failed, not the logic.

## Fix

The case runs at the top of the reference range (`band_unholdable:$tt:fref=230e6` in
benches/logic.sh), where the target is 7.36 GHz and band 7 ends 2% short of it. On commit
3409c5f `signoff sim signoff/akaquadclock.toml logic` printed logic_bench 0, and 16 with
tests/faults/logic_band_compare.patch applied.

## The divider's own configuration

The same CI run failed `signoff run signoff/qdiv.toml`, because its `[spice] include` still named
`circuits/phasebuf.sp`, the single phase buffer that the buffer pairs replaced. The include was
missed when every bench was moved to the pairs. It now names `circuits/phasepair.sp`, and the run
on commit 3409c5f ended SIGNOFF PASS.
