# loop: preset search that ran away to 0.1 V

## What was seen

The secant search for vtune_i converged to 0.48 V in band 3 and then carried on, ending at the
0.1 V clamp with the oscillator 2.8% slow.

## Cause

The shell helper that does the arithmetic passed a comparison such as `a > b` straight into awk's
`printf`, which takes `>` as output redirection. The test always read false, so the search never
stopped, and it divided by zero once two points rounded to the same voltage.

## Fix

The helper puts the expression in parentheses, and the search also stops when two points give the
same frequency.
