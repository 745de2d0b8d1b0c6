# loop: aligning and stepping the reference inside one transistor run

## What was seen

The transistor run of the loop bench used to take an open-loop run of twelve reference cycles to
find the reference delay, and then ran the same cycles again in the closed run. To save that
repeat, the phase-step deck stops itself after a few open cycles, measures the feedback and
reference edges with `meas`, moves the reference with `alter` and resumes. The first version
used `stop at 2.66666666e-08`. ngspice 45 printed "Syntax error parsing breakpoint
specification", ran to the end of the transient without stopping, and the `resume` that followed
started the whole transient again from the operating point. `stop at 20n` parses, but
`stop at 20.0000n` does not.

## Cause

The `stop at` parser of ngspice 45 takes neither an exponent nor a decimal point, and `resume`
after a finished run starts a new one.

## Fix

Both halts use `stop when time > T`, which takes any number and the `$&name` value of a vector,
and `delete all` removes each condition after it has fired so that `resume` does not stop again
at once. The step is placed before the end of the run by construction, and the reference is a
B-source whose delay is the voltage of two DC sources, so `alter` moves it without a new source
definition. A check at tt with the old circuits gave a feedback error of -2.3 ps at the first
edge after the move, for a requested 0 ps.

## The lock detector in the whole PLL

The settling run has the logic's lock detector in Icarus through d_cosim. In the whole-PLL deck
the same detector made the run slower. Over the same 2 to 10 ns of the tt deck the run advanced
0.068 ns per CPU second with the detector and 0.109 ns without it (1.6 times), because its
bridges and output events add time points to a deck that already takes a 2.75 ps step. The
transistor run therefore clears the lock-window flag through a kit buffer from ctrl_clk, which
keeps the flag live every other reference cycle, as the detector's two-cycle slots do.

## No operating point with the reference at mid-rail

With the oscillator of about 1 GHz/V and the filter returned to both rails, the first phase-step
deck at tt found no operating point: gmin stepping, source stepping and the transient operating
point all failed, with NaN on every node. Its reference was a tanh of a sine, which sits at
vdd/2 at time zero, so refbuf's delay gate, buffer and toggle flip-flop started at mid-rail.
The reference and the behavioural feedback edge of the settling run are now a tanh of a negative
cosine, which starts low, and the operating point of the same deck converged in 5 s of CPU.

## Detector timing deck too short at ss

The first loop run at ss stopped in the model bench's detector deck with "no UP pulses in
model_detector.txt". The deck ran 1.2 ns past the second reference edge at the source, and at ss
the second UP pulse rose 0.94 ns after that edge and lasted 0.63 ns, so it had not ended when the
run did. A rerun of the same deck to 15 ns gave one UP pulse a cycle at ss, with or without
initial conditions on the detector's flip-flops. The deck now runs 2 ns past the second edge.

## Transistor run one cycle short

The first full loop run at tt stopped in its analysis with "the transistor run gave fewer than 34
cycles after the step". The run ended a quarter cycle after the last counted edge, but the step
lands up to a cycle after the two cycles that follow cp_en, so only 33 reference edges followed
it. The waveforms themselves were good, and the same analysis over 33 cycles passed (below). The
run now lasts a cycle and a half past the last counted edge.

## Results of the first full runs

Both runs were analysed over the reference edges that the run held (33 at tt, 42 at ss), with the
model run for the same count. At tt the transistor run passed: one feedback edge for each of 36
reference edges, a first peak of -95.8 ps, the zero crossing at cycle 32 and no flag after cycle
9. At ss the error was still -11.3 ps after 42 cycles, so the run shows no zero crossing and
`check_locked` is 0. The ss transistors recover at about two thirds of the model's rate (the
error falls to a third of its peak in about 24 cycles against 16 in the model), and the model's
trimmed code there (15) gives a bandwidth of 3.2 MHz. The feedback also drifted 11.5 ps in the
3.5 cycles between alignment and step, so the whole oscillator at ss sits about 0.07% off the
table's lock point. This is open.

## Agreement at ss

The clean-clone CI run gave model_error_pct of 1.8% at tt, 19.6% at ss and 9.0% at ff, each the
largest difference of the two responses less each run's error before the step. Compared as
printed, without that subtraction, the same runs give 37.2% at ss and 16.8% at ff. The
transistors start lined up at zero error, but their detector and pumps settle at +43 ps at ss
(the settling run's settled error), so in the two cycles before the step and the first cycles
after it they are still moving toward that point, and their response runs ahead of the model's.
The next step is to line the transistor run up at the settling run's settled error, so that both
runs take the step from their own lock.

### Attempt: lining up at the settled error

The transistor run was lined up at the settling run's settled error (+31.3 ps at tt, +42.6 ps at
ss) instead of zero, with nothing else changed. The decks were the step decks of the clean-clone
CI run at tt and ss with only the alignment target changed, run alone (schematic).

| Figure | tt, lined up at 0 (CI) | tt, at +31.3 ps | ss, lined up at 0 (CI) | ss, at +42.6 ps |
|---|---|---|---|---|
| error before the step | +4.9 ps | +35.0 ps | +17.0 ps | +59.2 ps |
| first peak | -93.4 ps | -64.8 ps | -75.0 ps | -33.9 ps |
| error at the last cycle (33 at tt, 43 at ss) | +11.0 ps | +9.2 ps | +5.7 ps | +3.4 ps |
| model_error_pct, at cycle | 1.8%, 9 | 31.0%, 29 | 19.6%, 4 | 49.5%, 33 |

After the step the whole PLL returns to within 2 ps of the error that the run lined up at zero
reaches, far below the settling run's settled error. Over the 40 cycles of the run, the lock
point of the whole PLL is therefore not that of the settling run. The part that separates them
is much slower than the step response, probably the integral path still trimming the transistor
oscillator's offset from the table, so lining up at the settled error adds an offset to the response rather
than removing one. The alignment stays at zero. A transistor run without the step would show the
drift itself, but it would double the CPU of the transistor run.

### Outcome

The drift before and after the step was the kick of closing the loop, which moved vtune_p by
40 mV at ss (`cp-enable-kick.md`). With it gone, both step runs start at the loop's rest point
(`loop-rest-point.md`).
