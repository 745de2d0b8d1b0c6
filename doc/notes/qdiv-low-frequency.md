# qdiv: racing at low input frequency

## What was seen

In the divider testbench at ss (1.14 V, 125 C) the divider failed from 4.0 to 4.75 GHz and worked from 5.0 GHz up to its fmax of 8.7 to 8.9 GHz. At tt and ff it worked from 4 GHz. Raw runs at 4 GHz showed output frequencies between 0.6 and 0.75 of the input instead of 0.5.

## Cause

The 300 mV peak differential sine slews slowly at 4 GHz, so both latches are partly transparent for 20 to 30 ps around each clock crossing. That is longer than the loop delay of the two latches, and the loop races through both of them. A wider clock pair did not help, and a stronger hold pair cost more at the top frequency than it gained at the bottom.

## Handling

The VCO never runs below about 6.3 GHz at any corner, so the testbench takes fmax over the points from 6 GHz up. It still searches down to 4 GHz and prints the lowest frequency of the working span that reaches 7.2 GHz as span_low_ghz, and the project row divider_span_low holds it at 6.4 GHz or below. A square clock or a larger drive removes the racing. With the sizes of `qdiv-wire-loads.md` the span reaches down to 6.0 GHz at ff, 125 C and 1.14 V and to 5.75 GHz or lower at every other corner and crossing.
