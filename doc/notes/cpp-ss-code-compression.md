# cpp: code steps collapse at ss

## What was seen

The model bench's `cpp` table at ss (1.14 V, 125 C) does not follow the geometric map of ip_code.
Mean of UP and DN at vtune_p = 0.6 V, in mA, from the model bench's pump sweeps:

| Code | 0 | 4 | 8 | 12 | 15 | 16 | 19 | 24 | 28 | 31 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.532 | 0.657 | 0.803 | 0.993 | 1.151 | 1.284 | 1.493 | 1.939 | 2.393 | 2.762 |
| ss | 0.528 | 0.648 | 0.732 | 0.787 | 0.820 | 1.269 | 1.411 | 1.746 | 1.866 | 1.935 |

At tt each code is the 5.9% step of the design. At ss codes 8 to 15 span only 0.73 to 0.82 mA, code
16 jumps by 55%, and codes 24 to 31 flatten out near 1.9 mA instead of reaching 3 mA.

The loop model's calibration then moves ip_code from 19 to 15 at ss, expecting 21% less current
and getting 42% less. The trimmed product falls to 69% of the 0.70 GHz target, and the model
bench prints bw_min_mhz = 3.17 (bandwidth_low, at least 3.75 MHz, is missed at ss). The untrimmed
product at code 19 was 119%.

## Cause

Each of the five cascaded mirrors of cpp multiplies by its step only while its devices keep their
headroom. The steps vanish when bit 3 or bits 3 and 4 are set, that is, once the later stages
carry their largest currents, which points at the bit-3 and bit-4 mirror stages running out of
headroom at 1.14 V and 125 C. This was not traced further here, because cpp belongs to the pump
block.

## Fix

Not made in the model bench, which measures the pump as it is. The pump's mirror chain has to hold
its steps at ss up to the top code, or the calibration has to measure again after each step of
ip_code instead of computing the code from one measurement.

The pump's mirror chain has since been switched at the gates of its extra segments, with
calibration stacks that keep their range at the top code, and the model's pump table at ss now
steps 4.2 to 6.4% from 0.544 to 2.828 mA (`cpp-code-compression.md`, commit ce4df05).
