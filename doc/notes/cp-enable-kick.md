# Pumps: closing the loop kicked vtune_p

## What was seen

The clean-clone CI run missed model_agreement at ss with 20.02% against 20%. The transistor run
of the loop bench is aligned at zero phase error and closes the loop a cycle and a half before
the two cycles that precede the reference step. Its error before the step was +17.5 ps at ss,
and it was rising by 7.6 ps a cycle when the step came.

The same step deck at ss with the step set to 0 ps (schematic, the deck of
`signoff sim ... loop --corner ss` at commit 44ccde2, run alone, vtune_i and vtune_p saved)
showed the cause. Within one reference cycle of cp_en, vtune_p fell from 0.565 V to 0.525 V and
vtune_i rose by 3 mV. The feedback error then rose from +4.5 ps to a peak of +36.5 ps seven
cycles after cp_en, and returned to -2.5 ps only after about 25 cycles. That disturbance runs
alongside the step response, so the transistors seemed to recover faster than the model.

| Cycle after the alignment | 0 | 1 | 2 | 3 | 5 | 7 | 10 | 15 | 25 |
|---|---|---|---|---|---|---|---|---|---|
| error (ps) | 4.5 | 6.0 | 9.9 | 17.5 | 31.5 | 36.5 | 31.5 | 14.1 | -1.0 |
| vtune_p (V) | 0.565 | 0.565 | 0.531 | 0.525 | 0.542 | 0.563 | 0.578 | 0.579 | 0.570 |

## Cause

cp_en switched the pump sources on and off at their gates. Off, the gate of the 60-finger UP
source of cpp sat at vdd and the DN source's gate at ground. On, a transmission gate joined each
to its mirror diode, which carries Ip/10, so the gates needed about a reference cycle to settle.
The detector ran during that time, and its first UP and DN pulses drew unequal currents, which
dumped about a picocoulomb into vtune_p. The gate charge also pulled the mirror node that feeds
the integral pump. The integral pump had the same enable.

## Fix

The pump sources stay biased at all times, and the detector is held in reset while cp_en is
low, so UP and DN stay low and both sources steer into their dumps until the loop is closed. The
first pulse after closing comes from a whole reference cycle. cpp and cpi lose their enable
inverters and pull-ups and their cp_en port, and the detector gains one. The cost is up to 3 mA
of pump current into the dumps during the band search and the calibration, while the loop is
open.

Two steps on the way failed and are kept here.

- Tying the source gates straight to their mirror nodes removed the enable kick, but the
  proportional pump's own static phase error at tt rose from 5.9 to 23.4 ps and the reference
  spur from -60.1 to -53.6 dBc (`signoff sim ... pfdcp --corner tt` on that circuit against the
  same bench at commit 44ccde2, schematic). The switching kick of the source drains
  now reached the mirror node, which also feeds the DN source and the integral pump. The
  transmission gates stay in place, always on, and the pfdcp figures at all three corners came
  back to the old values (spur -60.1, -56.3 and -63.3 dBc, pfdcp at each corner, schematic). With
  the final detector the clean-clone CI run of commit b214dc6 gives -60.6, -56.4 and -62.3 dBc.
- Idling the detector by clocking cp_en into its flip-flops left their power-up state alone. In
  the phase-step deck at ss a flip-flop woke with DN high, and the DN source pulled vtune_p from
  0.57 V to 0.13 V in the first 6 ns. The run then aligned on an oscillator that was still
  recovering, and its error before the step was 116 ps. Holding the flip-flops in reset through
  the reset path's first gate (an inverter became a NAND with cp_en) fixes the state from
  power-up.
- With cp_en on the NAND's lower NMOS, the detector-alone deck of pfdcp at ff (flag at a
  112.5 ps offset) stopped on "Timestep too small" at the node between the two NMOS, at the last
  time point. With cp_en on the upper NMOS and the reset on the lower one, the same deck ran
  through.

The power window of the top bench now starts two cycles after cp_en instead of six, because
nothing settles after closing the loop any more.
