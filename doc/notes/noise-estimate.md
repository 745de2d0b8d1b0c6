# noise: edge-time jitter of the dividers and the output path

The jitter row is an estimate, because ngspice has no periodic noise analysis and its devices are
silent in transient. `benches/noise.sh` writes the `noise` records of the model parameter file from
simulated sensitivities and `.noise` at frozen points of the cycle. The reference is taken as clean.
This note keeps the attempts at the edge-time records (`ref time`, `div time`, `out time`), which
took three tries, and at the oscillator's impulse sensitivity.

## Method that stands

Each stage on the path of one edge is frozen at the instant its output crosses mid-rail (zero for a
CML pair). Every node is held at its value from the transient at that instant, and only the stage
output is left free for `.noise`. The noise S(f) there then comes from the devices on that output,
shaped by its own conductance and capacitance. Over the transition time tau (swing over slew) the
edge moves by the change of that noise, so the variance per edge is

    s^2 = integral S(f) 4 sin^2(pi f tau) df / slew^2

which is i^2 tau / (2 C^2 slew^2) for a white current i into a bare capacitance C. The stages add,
and a variance s^2 per edge at edge rate fe is written as the white density 2 s^2 / fe.

## Attempt 1: every node free

With every node set only at DC (through 1 MH inductors) and free for `.noise`, the noise at a stage
output also carried the noise of the stages around it through their small-signal gain at that
instant. Two inverters near their trip points at once give a static gain near 100, which a 60 ps
edge never sees. At ss the third phasebuf stage printed 0.82 ps and the whole output path 1.09 ps
per edge, against 0.30 ps at tt.

## Attempt 2: output held, charge over the charging current

With the stage output held by a source, the noise current into it integrated over tau, divided by
the source's DC current, stood for the edge shift. That formula assumes the node integrates the
noise over the whole transition. A CML output with its 236 Ohm rppd load forgets it within RC of a
few ps, so the qdiv amplifier printed 22 ps, and the output path 23 ps per edge at ss. The first
inverter's input also stayed free, so the phasebuf's last stage printed 7.3 ps.

## Result

With the method above, the noise-check bench at ss prints 1.55 ps per locked cycle for the reference
path and detector (34 stages, both rising edges and both ends of the reset), 0.80 ps for tspc16 with
the tap inverter, and 0.39 ps for the output path of phase 0. The kit cells of the detector and
reference buffer dominate (100 to 440 fs a stage at ss), because their internal stages charge a few
femtofarads with 40 to 100 uA. All figures are schematic, with estimated wire loads.

## Oscillator kicks of one sign

The first ISF runs kicked the tank 24 times with +10 fC. At ff (band 5, vtune_i 0.711 V) the same
run fitted twice, with the fit starting 0.5 ns and 0.59 ns before the first kick, gave sensitivities
up to 6% apart, and runs with +10 fC and -10 fC differed by up to 2e11 rad/C near the peaks of the
swing, a tenth of the largest sensitivity. A kick near a peak mostly moves the amplitude, and the
slow gate bias turns part of that into phase by the square of the charge. That part has one sign
and moved the mean of the sensitivity, which carries the flicker into 1/f^3 noise. With one sign,
the noise-check bench printed -110.5 and -90.3 dBc/Hz at 1 MHz and 100 kHz at ss. At ff it printed
-109.7 and -84.5 dBc/Hz (mean share -0.047), and a direct run of the same functions with the
fit starting one spacing before the first kick gave -108.6 and -82.9 dBc/Hz (mean share -0.058).

The kicks now alternate in sign, and `pllmeas phasenoise` fits the part that goes with the square
of the charge (two harmonics) apart from the sensitivity and leaves it out. It is 3.5 to 4% of the
sensitivity in rms. The noise-check bench then gives -109.7 and -88.9 dBc/Hz at ss (mean share
0.017), and a direct run at ff gives -111.9 and -90.6 dBc/Hz (mean share 0.012). The figures moved by 1 to 3 dB at 1 MHz and
by up to 8 dB at 100 kHz, so the low-offset part stays the least certain part of the estimate,
because the mean of the sensitivity is only a few percent of its rms.
