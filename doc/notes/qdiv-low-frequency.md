# qdiv: racing at low input frequency

## What was seen

In the divider testbench at ss (1.14 V, 125 C) the divider failed from 4.0 to 4.75 GHz and worked from 5.0 GHz up to its fmax of 8.7 to 8.9 GHz. At tt and ff it worked from 4 GHz. Raw runs at 4 GHz showed output frequencies between 0.6 and 0.75 of the input instead of 0.5.

## Cause

The 300 mV peak differential sine slews slowly at 4 GHz, so both latches are partly transparent for 20 to 30 ps around each clock crossing. That is longer than the loop delay of the two latches, and the loop races through both of them. A wider clock pair did not help, and a stronger hold pair cost more at the top frequency than it gained at the bottom.

## Handling

The VCO never runs below about 6.5 GHz at any corner or crossing. The testbench still searches down
to 4 GHz and prints the lowest frequency of the working span that reaches 7.2 GHz as span_low_ghz,
and the project row divider_span_low holds it at 6.4 GHz or below. fmax is read over the same span,
from span_low_ghz up. When 7.2 GHz fails there is no span, and fmax is read from 6 GHz up. A square
clock or a larger drive removes the racing. With the sizes of `qdiv-wire-loads.md` the schematic's
span reaches down to 6.0 GHz at ff, 125 C and 1.14 V and to 5.75 GHz or lower at every other corner
and crossing.

Before, fmax was read from 6 GHz up in every case. The drawn divider's faster latches race up to
6.0 GHz at ff, 125 C and 1.14 V, so it divides by two from 6.25 GHz there, and the 6 GHz start then
gave no fmax at all. Wherever the span starts at or below 6 GHz the two rules give the same fmax,
because the post script accepts only one band of passing points. The figures below come from the post script
as changed, on top of commit 784e813, with the extracted divider (`signoff sim
signoff/akaquadclock.toml divider --corner C --samples 0 -j 1` for tt, ss and ff, `sh
crossings/case.sh qdiv C` for the crossings).

| Corner | fmax_ghz | span_low_ghz | fmax_ghz before |
|---|---|---|---|
| tt | 9.987 | 4.747 | 9.99 |
| ss | 8.491 | 4.500 | 8.49 |
| ff | 10.785 | 5.496 | 10.79 |
| ss_cold | 9.89 | 4.00 | 9.89 |
| ff_hot_low | 9.49 | 6.25 | none |
| ss_passive_bcs | 9.09 | 5.75 | 9.09 |
| ff_passive_wcs | 9.69 | 4.00 | 9.69 |

At ff_hot_low the oscillator's lowest frequency is 6.658 GHz, so the span from 6.25 GHz covers it.

## ff, 125 C and 1.26 V

At the crossing with the highest current (ff_hot_high, res and cap bcs) the divider bench printed
span_low_ghz 6.495, so the divider_span_low row (at most 6.4 GHz) was missed. The grid stepped
from 6.25 to 6.5 GHz there, so a low end anywhere between the two read as 6.5 GHz, and the row's
limit lay between two tested points. The grid now holds a point at 6.4 GHz as well. With it the
bench (extracted divider, `signoff sim crossings/akaquadclock.toml divider --corner ff_hot_high
-j 1`, 54 CPU seconds) finds 6.25 and 6.4 GHz racing and 6.5 GHz dividing by two, so the low end
lies between 6.4 and 6.5 GHz and the miss is the divider's, not the grid's. fmax_ghz is 9.589.
The oscillator's lowest band starts at 6.594 GHz there (vco bench), so the span still covers every
band, 0.1 GHz above the span's low end. This is open for the divider's owner.

At tt the new grid gives the same figures as before (`signoff sim signoff/akaquadclock.toml divider
--corner tt -j 1`, fmax_ghz 9.987, span_low_ghz 4.747, 61 CPU seconds), because the bisection
never reaches 6.4 GHz there.

### Attempt through the divider's bias

The drawn divider stays as it is, so the only handles are ib_qdiv and the drive, and the drive is
the row's own 300 mV sine. The tails take their gate from the replica loop, so ib_qdiv reaches
them only through the loop's OTA. At ff_hot_high that OTA runs its two halves at very different
drain voltages (0.638 V on the diode side, 0.430 V on tb), and the systematic offset leaves rep
36 mV under vref. The tails then carry more than the 0.42 vdd drop asks for, and the stronger
latches race further up. A larger ib_qdiv evens the OTA out. With an ideal source in place of the
bias output (operating points of a scratch copy of the bench's deck), rep came to 17 and 6 mV under
vref at 200 and 300 uA, tb fell from 0.430 to 0.425 and 0.422 V, and the divider's current from
13.64 to 13.38 and 13.21 mA.

The bench was then run with the bias block's qdiv output made two and four times wider (40 and 80
um, one scratch copy of the tree at commit 9927f3e, extracted divider, `--samples 0 -j 1`).

| Point | span_low_ghz, fmax_ghz as landed | Twice ib_qdiv | Four times ib_qdiv |
|---|---|---|---|
| ff_hot_high | 6.495, 9.589 | 6.495, 9.589 (6.4 GHz gives a ratio of 1.987) | 6.395, 9.688 |
| tt | 4.747, 9.987 | | 4.497, 9.987 |
| ss | 4.500, 8.491 | | 4.500, 8.491 |
| ff | 5.496, 10.785 | | 5.496, 10.785 |
| ss_cold | 4.00, 9.89 | | 4.00, 9.887 |
| ff_hot_low | 6.25, 9.49 | | 5.996, 9.489 |
| ss_passive_bcs | 5.75, 9.09 | | 5.496, 8.990 |
| ff_passive_wcs | 4.00, 9.69 | | 3.998, 9.687 |
| tt_cold_low | 4.00, 10.19 | | 3.998, 10.186 |

Four times ib_qdiv holds every divider row at the nine points, with 6.4 GHz just dividing at
ff_hot_high and 6.25 GHz still racing. It also takes swing from the divider everywhere (0.92 to
0.85 V at 7.2 GHz at ff_hot_high), and the quadrature bench on the same copy (`signoff sim
signoff/akaquadclock.toml quadrature --corner C --samples 0 -j 1`) shows what that costs
downstream. At ss and -40 C the phase buffers' outputs fall from 29.96 to 31.23% duty to 25.9 to
27.9%, and their swing from 89.4 to 81.1% of vdd. At ss and 125 C the duty goes from 43.0 to 43.2%
to 42.8 to 42.9%. At tt and ff the rows move by less than 0.1%. Those rows are already open at ss,
and the change would put them further out, so it was not landed. The row stays missed at
ff_hot_high by less than one grid step, and a fix needs either a divider that races less (a
layout change) or a clock drive larger than the row's 300 mV.
