# loop: step runs start at the loop's rest point

## What was seen

With the enable kick removed (`cp-enable-kick.md`), the transistor run of the loop bench at ss
started flat (+0.7 ps before the step) and followed the model to 12.5% (model_agreement met),
but its error was still -17.9 ps 31 cycles after the 100 ps step, with no zero crossing. The
bench's own check wants the zero crossing inside the run, so `check_locked` and `locked` were 0
and lock_corners missed at ss (`signoff sim ... loop --corner ss` at commit 8909dfd, schematic).
The earlier runs crossed zero at ss only because the kick pushed the error positive.

The model shows the same tail (pllmodel step on the parameter file of that run, band 3,
vtune_i 0.5773 V, 100 ps step after two cycles):

| ip_code | cycle 12 | cycle 24 | cycle 36 | cycle 60 | cycle 108 |
|---|---|---|---|---|---|
| 12 | -45.1 ps | -11.8 ps | +2.9 ps | +10.7 ps | +7.9 ps |
| 16 (the trim at ss) | -40.3 ps | -15.4 ps | -9.1 ps | -6.6 ps | -5.2 ps |
| 20 | -39.1 ps | -19.1 ps | -15.1 ps | -12.4 ps | -8.9 ps |
| 24 | -38.6 ps | -21.5 ps | -18.4 ps | -15.2 ps | -10.5 ps |

At tt (code 18) the model crosses at cycle 25 and peaks at +7 ps near cycle 48, as a loop with
fz about fc/12 should. At ss it still reads -3.8 ps after 200 cycles.

## Cause

The floor of the tail grows with ip_code, which points at the proportional pump. Its UP and DN
currents differ by 3.2% at ss (pfdcp mismatch_p_pct, against 0.3% at tt), so over the 631 ps reset
pulse it leaves about 28 fC a cycle in the filter. That shifts vtune_p by about 11 mV through Rp
once the loop closes, and moves the oscillator by about 3.8 MHz. The integral path must take that
back by moving vtune_i about 3 mV, which is about 39 fC on Ci, and it gets that charge only from a
standing phase error. With Ii near 13 uA that is a few picoseconds of error held for hundreds of
cycles. Both runs start at the table's preset vtune_i, which is not the loop's equilibrium at ss,
so the step response rides on this slow settling.

## Fix

Both step runs start at the loop's own rest point. Before the step, `pllmodel step --settle 2000`
runs the model closed for 2000 reference cycles from the preset and prints the vtune_i it rests
at (`rest_vtune_i`). The model's step and the transistor run both start from it, the transistor
run through its initial condition on vtune_i. The rest point lies 1.76 mV below the preset at ss,
0.28 mV above it at tt and 1.35 mV above it at ff. From the rest point the model at ss crosses
zero at cycle 28 and peaks at +3.5 ps (band 3, code 16), where from the preset it read -3.8 ps
after 200 cycles. 1000 and 6000 settling cycles gave the same vtune_i to 0.4 uV.

## Result

`signoff sim signoff/akaquadclock.toml loop --corner X` at each corner at commit b214dc6, which the
clean-clone CI run of that commit repeated to the printed digit (schematic and model):

| Figure | tt | ss | ff |
|---|---|---|---|
| transistor run: error before the step | -6.2 ps | +6.1 ps | -4.1 ps |
| transistor run: first peak | -108.5 ps | -95.5 ps | -104.7 ps |
| transistor run: error at cycle 29 | -14.6 ps | -7.8 ps | crossed at 25 |
| model: zero crossing | 28 | 28 | 26 |
| model_error_pct, at cycle | 14.0%, 11 | 15.0%, 11 | 4.3%, 27 |
| locked | 0 | 0 | 1 |

The model now shows the response that the plan expects at every corner. The transistors at tt
and ss follow it for the first five cycles and then run 10 to 15 ps behind it, a difference that
stays nearly constant to the end of the run, so they have not crossed zero 30 cycles after the
step and `locked` is 0 there. They count one feedback edge for each reference edge, correct in
the right direction, come inside half the step by cycle 12 and raise no flag. The constant
difference points at a rest point of the transistors that differs from the model's after the
step, which the DC pump tables cannot show (charge injection and the detector's reset pulse). Not
yet understood, and lock_typical and lock_corners stand in signoff/pending for it. A longer run
would show whether and when the transistors cross, but at about 45 CPU-seconds a cycle it does
not fit the CI budget.

## Third attempt: hold vtune_i through the oscillator's start-up

### What was seen

The step deck of `signoff sim signoff/akaquadclock.toml loop --corner tt` at commit a1c97ab, run
again alone in ngspice with vtune_i and vtune_p saved (schematic), showed vtune_i leave its initial
condition of 0.6119 V within the first nanosecond and settle near 0.6177 V while the loop was still
open. The swing of the starting oscillator pumps charge into vtune_i through the main varactor,
whose gates are AC-coupled to the tank, and vtune_i has nothing but Ci to hold it. 6 mV at a Kvi of
about 1.2 GHz/V is some 7 MHz, so the transistor oscillator ran fast from the start, and the loop
carried a standing error of about -10 ps through the whole step response. That is the near-constant
10 to 15 ps by which the transistors trailed the model.

An open deck of the whole PLL made from that step deck, with vtune_i held at 0.6144 V by an ideal
bench switch (tt, 20 reference cycles, cp_en low, schematic, run alone in ngspice) gave the
feedback period less the reference period in each cycle:

| Cycle | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 10 | 12 | 15 | 19 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| period error (ps) | 22.45 | 11.29 | 3.96 | 0.59 | -0.98 | -1.70 | -2.05 | -2.23 | -2.36 | -2.40 | -2.42 | -2.42 |

The oscillator's varactor gate bias settles with about 7 ns (`circuits/vco.sp`), so the frequency
needs eight cycles to come within 0.1 ps a cycle of its final value. In the step decks of tt and ss
run alone (schematic), a first version that trimmed after 3.5 and 5.5 cycles read the start-up
instead of the oscillator and set the hold 8 mV too high at tt. One that trimmed after 6 and 8
cycles still left it about 1.2 mV high at tt and ss, where the step response crossed zero at cycles
21 and 27 with the error still falling by 1 ps a cycle before the step.

### Change

The transistor run holds vtune_i with a bench switch (10 Ω on, opened at cp_en) from the model's
rest level. It stays open for 10.2 reference cycles instead of 3.2. At 8.0 cycles and again two
feedback cycles later it reads the last whole feedback period and moves the held level by the
frequency error, first over the model's Kvi and then over the slope between the two readings
(the model's Kvi where that slope lies outside a third to three times it). The bench prints both
readings, the slope and the final level. The rest of the run is unchanged.

### Result

`signoff sim signoff/akaquadclock.toml loop --corner X --samples 0 -j 1` at commit a503d74
(schematic and model), the three corners side by side with other simulations on the machine:

| Figure | tt | ss | ff |
|---|---|---|---|
| trim: first and second frequency error | +0.27, +0.40 MHz | -1.85, +0.74 MHz | -1.93, +0.08 MHz |
| held level at release, model's rest point | 0.6113, 0.6119 V | 0.5766, 0.5756 V | 0.6408, 0.6391 V |
| transistor run: error before the step, first peak | +0.6, -98.9 ps | -0.6, -100.7 ps | +0.9, -98.2 ps |
| transistor run: zero crossing (model's) | 18 (28) | 20 (28) | 16 (26) |
| transistor run: cycle inside 50 ps, flags after it | 7, 0 | 8, 0 | 7, 0 |
| model_error_pct, at cycle | 15.5%, 29 | 10.0%, 29 | 16.0%, 27 |
| locked | 1 | 1 | 1 |
| CPU s of the transistor run | 946 | 855 | 867 |

The transistor runs now start flat, within 1 ps of zero, and cross zero at every corner, so
lock_typical and lock_corners are met. They cross earlier than the model. The settling run, with
the transistor detector and pumps, ends at +26, +33 and +15 ps (`behavioural_error_ps`) and is
still rising by about 0.1 ps a cycle, while the model's DC pump tables rest within a picosecond
of zero. After the step the transistors drift the same way, which adds a slow rise of up to
0.5 ps a cycle to the response, and the largest difference to the model falls at the end of the
run. It stays inside the 20% of model_agreement. pfdcp reads a static phase of 6.4 ps at tt with
the pump outputs held at the lock point, so the closed loop rests further out than the held
pumps suggest. That is not yet understood.

The longer open phase costs seven reference cycles, about 180 CPU seconds a corner on this
machine.

## Trim read during the start-up at ss

### What was seen

The clean-clone CI run of commit e999d4f missed lock_corners at ss. Its transistor run trimmed
the hold on readings of -2.58 and -0.57 MHz, closed the loop 6.8 ps behind the reference with the
error still falling by about 1.5 ps a cycle, and after the step rose from -109.4 ps to -3.5 ps at
the end of the run without crossing zero. tt and ff passed. The same run with the older converter
(4 um second-stage PMOS) passed at ss, and one with the older cpp did not, so the cause sat in the
trim and not in the pumps.

The feedback frequency of that run, read cycle by cycle from the transistor run's own waveform
(ss, schematic, extracted qdiv), shows it:

| Cycle end (ns) | 9.1 | 13.5 | 17.8 | 22.2 | 26.5 | 30.9 | 35.2 | 39.6 | 43.9 | 48.3 |
|---|---|---|---|---|---|---|---|---|---|---|
| error against 32·fref (MHz) | -17.2 | -28.9 | -16.2 | -8.8 | -4.9 | -2.6 | -1.3 | -0.6 | +1.9 | +3.0 |

The first trim read the cycle that ended at 30.9 ns, while the start-up still halved each cycle,
and moved the hold by the whole 2.6 MHz. The oscillator settled 3 MHz high, about 2.4 mV of
vtune_i. The second trim read a cycle that began only two feedback cycles after the move, before
the oscillator had followed it. At tt and ff the start-up happened to leave less behind at that
cycle. The converter's 5 um PMOS only moved the first reading by about 1.5 MHz, which was enough.

### Change

The transistor run now stays open for 14.2 reference cycles instead of 10.2. It trims after 11.0
cycles, where the start-up is below 0.1 MHz, and again three feedback cycles later, since the
oscillator needs about two cycles to follow a move of the hold.

### Result

`signoff sim signoff/akaquadclock.toml loop --corner X --samples 0 -j 1` on commit e999d4f with the
change (schematic, extracted qdiv, model where named), run side by side with other simulations:

| Figure | tt | ss | ff |
|---|---|---|---|
| trim: first and second frequency error | +0.17, +0.04 MHz | -0.40, +0.35 MHz | -0.89, +0.02 MHz |
| transistor run: error before the step | +0.96 ps | +0.08 ps | +1.60 ps |
| transistor run: zero crossing | 18 | 19 | 16 |
| model_error_pct | 14.7% | 12.3% | 16.9% |
| locked | 1 | 1 | 1 |
| CPU s of the transistor run | 1226 | 1124 | 1160 |

The four extra cycles cost about 130 CPU seconds a corner.
