# lanes: reading a settled far lane at ss, -40 C and 1.14 V

## What was seen

The crossing sweep of commit 3409c5f gave a far-lane spacing error that moved by 0.023 ps between
the lanes bench's last two 5-cycle windows at ss, -40 C and 1.14 V (crossing ss_cold), against the
0.02 ps that lanes_settling holds at the corners. Duty, spacing and swing held there.

## Cause

The bench ran 90 input cycles (12.5 ns at tt) and read its windows from 9.7 ns. At the slow, cold
crossing the bias and the converters' self-biased inverters come up more slowly, and the far
lane's edges were still moving by about 0.02 ps a window when the first window opened. Nothing in
the lane drive was wrong. The bench simply read it too early.

## Fix

The bench now runs 100 input cycles (13.9 ns at tt) and reads its two windows one window later,
from 11.1 ns. The deck at ss_cold then gave a drift of 0.008 ps (`sh crossings/case.sh lanes
ss_cold`, schematic lanes behind the extracted divider, before the change was committed as
18380d9). The whole sweep of commit 53d6223, which also doubles the bench's time steps, is in
the document "Crossing corners" and gives 0.006 ps there.

At tt the change moved the far lane's figures by at most 0.003 ps and 0.003 points
(`signoff sim signoff/akaquadclock.toml lanes --corner tt -j 8` at 18380d9):

| Far lane at tt | windows from 9.7 ns (CI of d69cc9a) | windows from 11.1 ns |
|---|---|---|
| spacing error | 0.120 ps | 0.118 ps |
| duty cycle | 49.65 to 49.68% | 49.65 to 49.68% |
| drift between windows | 0.006 ps | 0.002 ps |
| ten samples: spacing error | 2.03 to 5.04 ps | 2.03 to 5.03 ps |
| ten samples: drift | 0.0015 to 0.0076 ps | 0.0007 to 0.0039 ps |

A run takes about a ninth longer. The bench's steps were later doubled to 2.778 ps, which gives
0.006 ps at ss_cold (note "CI run: CPU time per bench").
