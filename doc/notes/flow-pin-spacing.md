# flow: a pin beside the power ring's via stacks

## What was seen

With ABC mapping for area (2600 cells instead of 2873), detailed routing kept one Metal Spacing
marker between fb4 and VDD on Metal3 at (1.06, 113.08) from the 3rd iteration on, and the router
went on into its stubborn-tile iterations at about 40 CPU-seconds each. The run was stopped.

## Cause

The platform's grid ends every Metal1 rail on the TopMetal1 ring inside the core margin, through
a via stack with a 4.8 µm Metal3 pad at x = 1.36 µm. The pin placer put fb4 as a Metal3 pin on the
left edge, level with one of those rails, and does not see the stacks.

## Fix

PLACE_PINS_ARGS excludes the left and right edges, so every pin is a Metal2 pin on the top or
bottom edge, where no rail ends.
