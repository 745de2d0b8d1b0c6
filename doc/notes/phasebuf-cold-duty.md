# phasebuf: duty cycle and swing lost at ss and -40 C

## What was seen

The quadrature testbench at ss, 1.14 V and -40 C (nominal sample, schematic, commit df5615b) gave
these figures, each read at vdd/2 over 11.1 to 12.5 ns:

| Node | Min (V) | Max (V) | Duty |
|---|---|---|---|
| ck0, converter output | 0.011 | 1.104 | 46.3% |
| xbuf0.n1 | 0.059 | 1.122 | 54.8% |
| xbuf0.n2 | -0.029 | 0.991 | 41.1% |
| xbuf0.n3 | 0.077 | 1.201 | 62.9% |
| ph0, into the 100 fF sampler | -0.048 | 0.983 | 30.4% |
| tap0 | -0.067 | 0.984 | 32.6% |

The feedback output of tspc16 stayed at 1.14 V, so the divider did not divide. At ss and 125 C
the same deck gave 43.0 to 43.2% at the four outputs, with full swing.

## Cause

Every stage takes about 50 ps at ss and -40 C, and its 20 to 80% edges take 40 to 50 ps against a
139 ps half period. The edge that starts as the rising edge of ck0 is the slow one in every stage
(NMOS stages 1 and 3, PMOS stages 2 and 4), so the rising path through the buffer took 221 ps and
the falling path 177 ps. The nodes do not settle before the next edge, so the shorter pulse
shrinks further in each stage, and the chain turns the converter's 46% into 30%. With the duty
that low, the 22 um output PMOS cannot charge the sampler to vdd in the high time.

Because the chain amplifies any duty error at slow corners, no fixed P to N ratio holds both ss
ends. That is why the 5 um converter PMOS of the earlier attempt moved the lanes at ss and 125 C.

## Attempt: a duty-cycle loop in each buffer (not landed)

The buffer of commit 3f213f0 on its own branch trims its own duty cycle. The chain keeps its four stages, the light first stage
on cml2cmos and the tap on the third stage. Its second and fourth PMOS are wider (5.3 and
26.4 um), so every stage has about the same P to N ratio and the output reaches vdd at ss and
-40 C. A small inverter driven by the loop voltage vc fights the second stage and moves the
output duty by about 15 points over its range.

The loop compares half the output's mean (two 20 kOhm rppd from the output) against a quarter of
vdd (four 5 kOhm units) in a PMOS-input error amplifier with a resistor tail, since the block has
no bias input. Its output drives a 110 fF integrator with a 15 kOhm zero. The loop therefore
holds the mean of the output at vdd/2 at every corner and temperature. The converter is unchanged,
so the divider sees the same load and its rows are untouched.

Note that the loop sets the mean, not the crossing at vdd/2. The output's overshoot differs
between corners, so the target sits 0.2 points under half of vdd (the bottom reference unit is
18.9 um against 19 um), which centres the duty at vdd/2 between 49.1 and 51.0%.

## Results

Commit 3f213f0, schematic, nominal sample, read by a numpy script over 11.1 to 12.5 ns. The deck
is the one that `signoff sim signoff/akaquadclock.toml quadrature --corner ss --at temp=-40` writes,
run in ngspice at each point with the buffers on their own supply source. The ss and -40 C row
was checked against the signoff run itself. ss at 125 C and ff at -40 C are the corners' own
temperatures.

| Point | ph0 | ph90 | ph180 | ph270 | Spacing error | Swing | fb ratio |
|---|---|---|---|---|---|---|---|
| tt, 27 C | 50.45% | 50.45% | 50.88% | 50.89% | 0.44 ps | 106% | 16 |
| tt, -40 C | 50.34% | 50.34% | 50.77% | 50.79% | 0.44 ps | 108% | 16 |
| tt, 125 C | 50.37% | 50.36% | 50.76% | 50.76% | 0.39 ps | 105% | 16 |
| ss, 125 C | 50.10% | 50.10% | 50.82% | 50.81% | 0.95 ps | 104% | 16 |
| ss, -40 C | 49.26% | 49.14% | 49.89% | 49.84% | 1.46 ps | 108% | 16 |
| ff, -40 C | 50.82% | 50.81% | 50.95% | 50.95% | 0.25 ps | 107% | 16 |
| ff, 125 C | 50.66% | 50.65% | 50.82% | 50.82% | 0.21 ps | 105% | 16 |

The fb ratio counts tap0 rising edges between two feedback edges. At ss the loop settles later,
so the run holds only one rising feedback edge after start-up (9.5 ns at -40 C) and the ratio of
16 is read between the falling edges.

The divider rows over the ten mismatch samples at tt (`--samples 10 -j 2`, commit 3f213f0) are
met: quadrature spacing 0.29 to 1.22 ps and duty 49.38 to 50.33%.

At tt the buffers draw 6.58 mA from their own supply against 5.58 mA before, so the converters
and buffers take 8.8 mW against 7.6 mW (1.2 mW more, measured with the tap's load on tspc16).
One quadrature run takes 34 to 35 CPU seconds in ngspice against 28 to 29 before (same deck, same
machine), because the loops add stiff slow nodes to the transient.

## Mismatch budget

The kit gives a threshold spread of 3.9 mV um for the lv NMOS and 2.2 mV um for the lv PMOS
(one sigma, over the square root of the gate area), and 1.5% for rppd sheet resistance. An
offset at the error amplifier's input moves the output mean by twice as much, and the rising
edge by half the duty error times the period.

| Source | Sigma at the amplifier input | Rising edge of one phase |
|---|---|---|
| input pair, 8 by 1 um | 1.1 mV | 0.26 ps |
| mirror, 2 by 1 um | 3.9 mV | 0.90 ps |
| output divider, 1.5% a unit | 1.5 mV | 0.35 ps |
| reference divider, 1.5% a unit | 2.6 mV | 0.60 ps |
| chain delay, four stages, estimate | | 0.7 ps |
| sum for one phase | | 1.4 ps |
| between two phases | | 2.0 ps |

Over ten samples the worst pair comes to about 1.7 sigma, so the loop and chain alone would give
about 3.4 ps, over the 3 ps that the lanes hold at the far end, before the converter adds its own
1 to 4 ps. The ten samples at tt give this at the phase buffer outputs:

| Commit | Duty of the four outputs | Spacing error | Converter spacing error |
|---|---|---|---|
| df5615b, no loop | 46.1 to 49.2% | 2.0 to 6.0 ps | 1.1 to 4.0 ps |
| 3f213f0, with the loop | 49.7 to 52.5% | 1.3 to 7.1 ps | 1.0 to 4.0 ps |

So the spread of the spacing was there before the loop, and the estimate of the chain's share
is too low. The loop centres the duty but widens the worst spacing by about 1 ps. Of the loop's
terms the mirror is the largest. A 4 by 2 um
or 6 by 1 um mirror (4 and 3 times the area) added a pole at its gate and made the loop ring
(spacing errors at ss and -40 C of 5.5 and 3.0 ps), so neither was taken.

## Attempts

Each ran the quadrature deck of the ss and -40 C run in ngspice (schematic) with the buffer
changed. The converter was not touched in any of them.

| Change | ss, -40 C | Other points | Result |
|---|---|---|---|
| none (df5615b) | 30.4%, peak 0.98 V, no division | tt 47.7% | baseline |
| PMOS of stages 2 and 4 at 5.3 and 26.4 um | 36.7%, full swing, no division | ss 49.2% | swing fixed, duty not |
| AC-coupled input, loop on the first stage's bias | outputs stuck, the coupling load cut ck0 to 0.05 to 1.04 V | tt 48.5 to 50.5% | not taken |
| trim inverter on n1, 216 fF integrator | rings, 45 to 55% | tt not settled, 48 to 51.5% | not taken |
| trim inverter on n2, 150 fF integrator with a 10 kOhm zero | 49.7 to 50.1%, tspc16 divides | tt 50.3 to 51.5% | committed as e151814 |
| same, twice the tail current, 75 fF integrator, 20 kOhm zero, 150 fF on ref | 48.0 to 50.1%, 4.0 ps | ss 49.3 to 51.3%, 3.2 ps | rings, not taken |
| 5 kOhm reference units, 110 fF integrator, 15 kOhm zero | 49.3 to 50.1% | 49.3 to 51.1% everywhere | committed as cf88296 |
| target 0.2 points lower | 49.1 to 49.9% | 49.1 to 51.0% everywhere | committed as 3f213f0 |
| 10 kOhm output divider without its capacitor | 48.4 to 50.5%, 4.2 ps | | rings, not taken |
| tap on its own two inverters from n1 | 14.5 to 57.3% | | the loop lost its margin, not taken |

## Why it was not landed

The lanes bench was run behind the looped buffers (commit 8cc5014 of the integration branch,
old lane drive, schematic, `signoff sim signoff/akaquadclock.toml lanes`). The loop rings for
about 10 ns from the start, with vc at ss and 125 C going 0.72, 0.51, 0.57, 0.55 and 0.56 V in
2 ns windows, because a phase buffer's loop gain at its zero is above one at ss. Inside the bench's
12.5 ns the far lane read 39.2 to 47.1% at ss and 125 C (period 274 ps against 271.7 ps) and a
34 ps spacing error at ss and -40 C, where the landed buffers gave 50.48 to 51.22% at ss. The
same decks run to 25 ns settle by about 15 ns. The far lane then rests at 43.2 to 43.5% at ss and
125 C and 47.3 to 48.0% at ss and -40 C, so the lane drive, centred for the landed buffers'
45 to 49% output at ss, loses seven points of duty behind a 50% input. Two changes of the loop
filter (6 kOhm zero with 220 fF, 28 kOhm with 144 fF) and a halved amplifier tail, run on the
same ss deck, rang in the same way.

Landing the loop would have broken lanes_duty, lanes_spacing and lanes_settling at ss, which
the landed design meets, so the buffer stays as it was and the clock rows at the cold slow end
stay listed. The next step is a loop with its proportional gain under one at every corner and
its settling inside 6 ns, together with a lane buffer centred for a 50% input.

## Open points

- The loop's phase margin is small. Every change to the amplifier or the chain's third stage so
  far has made it ring at ss, so it should be analysed in the small-signal domain before the
  mismatch terms are reduced.
- The block testbench (`blocks_phasebuf`) reads the tenth edge, about 2.8 ns after the start,
  where the loop has not settled. At ss and -40 C it printed 53.4% duty and 1.60 mW. It would need
  about 9 ns more to read a settled buffer.
- At ss the feedback output has only one rising edge after start-up in the 12.5 ns run.

## Outcome

The four single buffers were replaced by two complementary pairs with cross-coupled stages and no
loop (note "phasebuf: a complementary buffer pair for the cold slow corner"). They meet the
quadrature rows at tt, ss and ff at both temperature ends, with 49.28 to 50.84% at the outputs.
