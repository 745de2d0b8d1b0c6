Design review of the first-cut plan
===================================

The first-cut plan was reviewed before any circuit was drawn. Each finding below was shown with
numbers on a concrete case, and the plan was changed to carry its fix. The last column names the
bench or run that exercises the fix, or the part that will carry it where that part is not built
yet. Parts that are not built are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - In lock both UP and DN last the whole reset path (0.3 ns at ff, 0.45 ns at tt, up to 0.9 ns
       at ss). A lock-window flag on "either pulse longer than 300 ps" fires on every cycle of a
       perfect lock, so lock is never declared and loss of lock restarts the search forever.
     - high
     - The flag looks only at the non-overlapped part (UP xor DN) against a delay-cell window of
       about 200 ps that tracks the corner.
     - ``pfdcp`` prints the in-lock UP and DN widths and the flag at every corner, plus the flag
       with a 400 ps offset. ``loop`` records the flag during lock. The logic bench's locked case
       comes with the logic (pending).
   * - 2
     - Three binary-search windows of 1 µs (112 counts, two counts of gate error) can end one band
       off, up to 2.2% plus 1.8% from the target, beyond the band's 2.5% reach.
     - high
     - Each comparison is offset by half a band step (a register set from the VCO bench), with
       windows of 1.6 µs (180 counts). The worst distance is 2.0%, and the lock budget is 8.0 µs.
     - The logic bench (target midway between band centres with a two-count error) and the model's
       ``lock_time`` row, both pending. ``vco`` prints the band step that sets the register.
   * - 3
     - Bandwidth calibration at Ip/8 gives 2.6 counts per µs, so a 1 µs window misjudges Kvp·Ip·Rp
       by 76%.
     - high
     - 16 µs per state before band search, the target difference in a register from the VCO bench,
       and Kvp scaled by (f_target/f_cal)³.
     - The logic bench's calibration case and the model's bandwidth and peaking rows, pending.
       ``cpp`` carries the forced Ip/8 mode now.
   * - 4
     - A constant-gm reference moves Ip·Rp from 0.61 to 1.77 times typical. At ff with Kvp low at
       7.04 GHz the loop needs 2.6 mA, beyond a 2.25 mA top code, so calibration fails.
     - high
     - ip_code is 5 bits, 0.5 to 3.0 mA in geometric steps of about 5.9%.
     - ``pfdcp`` prints Ip at both ends of the code range at every corner. The model's trimmed code
       and ``lock_corners`` are pending.
   * - 5
     - The zero is not trimmed. At ff, Rp·Ci at 0.8 times typical with a steep local Kvi and a
       trim 20% low gives 1.5 to 1.8 dB of peaking.
     - medium
     - fz = fc/10 with Ii = Ip/50 taken from the trimmed reference and Ci of about 12 pF, and a
       trim held within 15%.
     - ``cpi`` mirrors Ii from the trimmed reference of ``cpp``. Peaking and bandwidth rows of the
       model are pending.
   * - 6
     - The sequencer can wait forever. One band off, the loop slips every 0.74 µs and never gives
       64 clean cycles, and a missing fb4 leaves the counter handshake unanswered.
     - medium
     - A 4 µs lock timeout after cp_en, one more search, then cal_fail. A handshake timeout of two
       windows sets cal_fail.
     - The logic bench's cases for a wrong band, no fb4 and a target outside every band, pending.
   * - 7
     - A 0.6 µs transistor loop run cannot show lock, because a phase step needs 0.8 to 1 µs to
       settle to 1% and lock detection needs 0.57 µs more.
     - medium
     - vtune_i is preset from the oscillator at the corner to 0.1%, the run starts within 200 ps,
       one corner is timed, and the two-run form stands in where a corner passes 30 minutes.
     - ``loop`` in the two-run form at every corner, because one run takes about an hour a
       corner on the ngspice build that CI uses, and ``loop_long`` as one run at tt outside CI.
       The CPU time per simulated µs is given in the README.
   * - 8
     - The static-phase budget assumed a 150 ps on-time. With the real 0.3 to 0.9 ns, a 3% pump
       mismatch gives 12 to 27 ps against the 15 ps stretch row.
     - low
     - The shortest reset path that still avoids a dead zone, and a pump mismatch budget of 2%.
     - The ``static_phase`` stretch row of ``pfdcp`` over ten mismatch samples.

The power, area, spur and jitter budgets were recomputed during the review and closed.

Review of the first transistor loop
-----------------------------------

The first loop, with every analog block as transistors and locked at tt in the two-run form, was
read as a netlist is read: circuits, benches, printed figures, the lock transient and the tuning
curves. A second reading of the plan found findings 9 to 11 on its own, and its three cases are
listed after the table. Figures in the last column are schematic, with estimated wire loads, from
the bench that is named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - Rp returned to vcm, a 3k/3k divider with about 11 pF, so the proportional pump saw about
       2.8 kΩ at the 3.5 MHz crossover. The crossover moved near 5.4 MHz with about 48° of phase
       margin, and a calibration that reads the DC value would halve Ip instead.
     - high
     - Rp is two 3 kΩ rppd from vtune_p to vdd and to vss, a Thevenin 1.5 kΩ at vdd/2 with no
       pole behind it, and the divider is removed. The model takes the filter as measured.
     - ``pfdcp`` prints ``filter_rdc_ohm`` and ``zp_fc_ohm`` at every corner (1483 Ω DC and
       1461 Ω at fc with the pumps idle at tt). The model's bandwidth and peaking rows.
   * - 10
     - Calibration forced Ip/8 through Rp, ±0.56 V on vtune_p at code 19. The calibration
       currents stayed within 2% only from 0.46 to 0.74 V at the top code, so the count
       difference was compressed and ip_code ended 20% or more too high.
     - high
     - Ip/24 (0.040·Ip measured) from stacked sources with a cascoded down switch. The logic
       searches ip_code and measures again at each step, with windows of 2^14 cycles. The model
       takes the calibration-mode currents and their clipping from the pump tables.
     - Row ``cal_margin`` at every corner (0.085, 0.079 and 0.143 V at tt, ss and ff). The logic
       bench's calibration cases. The bandwidth rows after the model's own calibration.
   * - 11
     - The integral reach left no room for drift. A part that locks cold near a band edge at ss
       runs out of vtune_i as it warms, loses lock and searches again, which stops every lane.
     - high
     - The main varactor grew to 48 cells a side with 2.0 pF coupling (Kvi 1.15 to 1.31 GHz/V at
       the target), the band step fell to 1.0 to 1.5%, the varactor bias rose to 1.16 V, and Ii
       fell to Ip/100 to keep the zero.
     - Row ``hold_margin`` (vco_hold) at every corner: 9.0, 9.3 and 8.4%. The logic bench locks cold
       and holds while the model's oscillator moves to 125 °C.
   * - 12
     - The settling run of the two-run form replaced the detector, both pumps and the filter with
       ideal parts, so the 50 ps window was met by matched pumps and nominal filter values.
     - high
     - The settling run keeps refbuf, pfd, cpp, cpi, cpfilter and bias as transistors. The
       oscillator is the corner's measured table of the preset band and the divider chain has the
       measured delay, both from the model bench's measurements in the same run, and the feedback
       edge reaches the detector through a real driver. The logic's lock detector (Icarus through
       d_cosim), clocked by the transistor ctrl_clk, decides lock from the detector's own flag.
     - ``loop`` at every corner: ``behavioural_locked``, ``behavioural_lock_us``,
       ``behavioural_error_ps`` and ``behavioural_slips``, inside ``loop.locked`` (rows
       lock_typical and lock_corners).
   * - 13
     - The transistor run never entered the 50 ps window, most of its pull at ss was a drift
       estimate from another run, and the lock-window flag was probed but never read.
     - medium
     - The transistor run starts in lock, lined up by the run itself, and takes a 100 ps reference
       step two cycles after cp_en. It lasts until two cycles past the model's zero crossing and
       must show one feedback edge for each reference edge, a first peak of the step's sign, the
       zero crossing, and no lock-window flag once the error is inside half the step. The model
       takes the same step from the same state.
     - ``loop.model_error_pct`` (row model_agreement) and ``loop.locked`` at every corner, with
       ``check_peak_error_ps``, ``check_zero_crossing_cycle`` and ``check_flags_after_settling``.
       The transistor run holds vtune_i through the oscillator's start-up and trims it to fref
       before the loop closes (finding 21), and it then crosses zero at every corner.
   * - 14
     - The divider had 7.4% of fmax margin at ss with 3 fF of wire on each latch output.
     - medium
     - Resized for 15 fF on each latch output and 5 fF on tails and clock gates (9.10 GHz at ss),
       tails biased from a replica of the output stage, then drawn. The extraction gave 22 to
       24 fF on the latch outputs, and faster latches (3.7 mA, 182 Ω) mended fmax and the
       quadrature row that the drawing lost.
     - ``divider`` and ``quadrature`` on the extracted qdiv in every bench, and qdiv_fmax in
       signoff/qdiv.toml: 8.49 GHz at ss, 1.30 ps worst spacing (extracted, commit 70a9e89).
   * - 15
     - The varactor and NMOS gate biases are fractions of vdd, so the supply pushes the
       oscillator. The redesign for finding 11 made it worse: -1.3 to -1.7 GHz/V with vtune_p
       following vdd/2.
     - medium
     - Ground-referenced, filtered and buffered gate biases come with the four-phase drive. Until
       then the figure is printed and given in the README.
     - ``vco`` prints ``pushing_mhz_per_v`` and ``pushing_vtp_follows_mhz_per_v`` at every
       corner (pending, no row yet).
   * - 16
     - The integral pump's UP and DN differed by 2% at the lock point: 49 ps of static phase at
       tt and 59 ps over mismatch against the 15 ps stretch row.
     - low
     - Third attempt: Ip/100 with every source cascoded and the dump node held at vtune_i by two
       followers. UP and DN stay within 1.3% over 0.3 to 0.9 V at tt.
     - ``static_phase`` (stretch): 7.3 ps at tt, 25.8 ps worst of ten samples, still missed.
   * - 17
     - The README gave the lock-window flag as 200 ps, the detector measured 100 to 300 ps over
       corners, and no row held the flag.
     - low
     - Rows on the flag, and the window measured by bisection and given in the README.
     - Rows ``lockwin_in_lock`` and ``lockwin_at_400ps`` at every corner, and
       ``lockwin_window_ps`` (150, 212.5 and 112.5 ps at tt, ss and ff).

Three faults were found while these fixes were built or first run in CI, and are kept here with the others.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - At ss the switched-ratio mirrors of cpp run out of headroom: codes 8 to 15 give 0.73 to
       0.82 mA and code 16 jumps by 55%. The calibration, which kept the last code below its
       window, ended on code 15 with 69% of the product and 3.2 MHz of bandwidth.
     - high
     - The logic keeps the measured code nearest the target when no code lands inside the window.
       The mirror chain is rebuilt with 4 µm long devices, and the extra segment of each bit is
       switched at its gate, so no switch sits in the current path. Its full top code first moved
       vtune_p out of the calibration stacks' 2% range at ss, so the chain landed only once the
       stacks had gates of their own (finding 32). Status: done, every code step within 3.5 to
       8.8% at the nine points (note "cpp: code steps compress at the slow corner").
     - The model's bandwidth rows at ss, where the trim now lands on code 14 near its target.
       pfdcp prints ``ip_min_ma``, ``ip_ma`` and ``ip_max_ma`` at every corner.
   * - 19
     - The lock-window flag is a level clear, so a lock detector that clears it after every sample
       would hold it clear for good and never see a fault.
     - medium
     - The detector clears the flag for one ctrl_clk cycle and judges the next, in slots of two
       cycles: 32 clean slots declare lock, flagged slots over 4 of 16 cycles lose it.
     - The logic bench's relock case, and the settling run of ``loop``, where the detector runs
       against the transistor flag.
   * - 20
     - Closing the loop kicked vtune_p by 40 mV at ss. cp_en switched the pump sources on at
       their gates, which took about a reference cycle to settle while the detector already
       pulsed. The kick ran alongside the phase step of the transistor run, and model_agreement
       at ss read 20.02% in CI.
     - medium
     - The pump sources stay biased, always-on transmission gates keep their gates apart from the
       mirrors, and a low cp_en holds the detector in reset, so both pumps steer into their dumps
       until the loop closes (note "Pumps: closing the loop kicked vtune_p").
     - ``loop.model_error_pct`` (row model_agreement) at every corner. The pfdcp rows held, with
       the spur within 1 dB of its old figures. With the kick gone, the runs at tt and ss no longer
       crossed zero, which led to starting both step runs at the loop's rest point
       (note "loop: step runs start at the loop's rest point").
   * - 21
     - The transistor run of the loop started 7 MHz fast. The swing of the starting oscillator
       pumps about 6 mV into vtune_i through the AC-coupled main varactor, and vtune_i has only
       Ci to hold it. The run trailed the model by 10 to 15 ps and missed its zero crossing at tt
       and ss.
     - medium
     - The run holds vtune_i with a bench switch for ten open cycles, while the varactor gate bias
       settles, trims the held level twice from the measured feedback period, and releases it as
       the loop closes (note "loop: step runs start at the loop's rest point").
     - ``loop.locked`` (rows lock_typical and lock_corners) and ``loop.model_error_pct`` at every
       corner, with ``check_hold_level_v`` and the two trim readings.

The second reading of the plan gave three cases:

1. The vcm divider is no ground for Rp, so calibration rails the pump. It held, and finding 9
   fixed it.
2. The chosen band can leave only 0.3% of tuning range for drift after lock. It held, and finding
   11 fixed it. The vco_hold bench now checks a band chosen at one temperature extreme against
   the other.
3. A one-shot bandwidth measurement clips at high pump current, and the model cannot see it. It
   held. The calibration current is small enough to stay linear (finding 10), the logic measures
   again at each step of its ip_code search, and the model takes the calibration mode's currents
   and clipping from the pump tables.

Review of the built specification
---------------------------------

With every binding row met at tt, ss and ff, the clock path, the loop filter, the pumps, the
oscillator and the loop bench were read again, and the landed benches were run at legal points that
no configuration named. The inner nets of the clock path were probed where the lanes failed. The
"Status" words in the fix column say what stands in the design now.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - At ss, -40 °C and 1.14 V the converter gives 46% duty, each inverter of the phase buffer
       loses more of the high time (its PMOS-driven edge is the slow one in every stage), the
       outputs reach 30% duty and 0.98 V, no lane gets a clock, and tspc16 gives no feedback
       edge, so the PLL cannot lock there. The ss corner runs at 125 °C and never saw it.
     - high
     - Locked clock rows at both temperature ends of every corner. A duty-cycle loop in each phase
       buffer met the quadrature rows but rang for about 10 ns and broke the lanes at ss, so it
       was not landed (note "phasebuf: duty cycle and swing lost at ss and -40 C"). The four
       single buffers are replaced by two complementary pairs, I and Q, whose paths are tied at
       the first three of their four stages by cross-coupled inverters, so the two nodes of a
       stage cross together and the error no longer grows along the taper (note "phasebuf: a
       complementary buffer pair for the cold slow corner"). The lane drive is centred for a 50%
       input behind them (note "lanedrive: centred for a 50% input"). Status: done. The outputs,
       fb_ratio and the lanes work at ss, -40 °C and 1.14 V. The converters' 45.6 to 45.8%
       there, which the pairs' own offset makes up for, is listed.
     - ``quadrature`` rows ``outputs_*_temps`` and ``feedback_ratio_temps``, ``lanes`` rows
       ``lanes_*_temps``, every one met at the six points in the CI run of commit d69cc9a.
       The crossing sweep of commit 53d6223 (document "Crossing corners") meets every clock row
       at the six crossings, the top bench locks at ss and -40 °C, and the lanes settle within
       0.006 ps there since their bench reads one window later.
   * - 23
     - The lanes bench read 14 mV of ripple as a clock with 23 to 26% duty, because crossings were
       taken at the midpoint of a trace's own extremes.
     - high
     - pllmeas reads a differential pair at zero and a single-ended trace only at a given level
       (vdd/2 for CMOS). A trace with a gap between crossings longer than its period, or with fewer
       than two rising crossings, fails its command. Swing is printed and held by rows. Status: done.
     - pllmeas tests on synthetic waveforms (a ripple, a clock that stops halfway, a clipped clock
       of known duty, a missing level); ``*_swing_temps`` rows, which read 108.3% at the
       outputs and 108.1% at the far lane at ss and -40 °C in the CI run of commit d69cc9a.
   * - 24
     - Supply pushing is -1.3 to -1.7 GHz/V, and 10 mV of ripple at fref gives -39.3 dBc at ss,
       from varactor gate biases that follow vdd.
     - medium
     - A regulator for the oscillator and its gate biases. Status: not built, rows listed.
     - locked rows ``supply_pushing`` and ``supply_ripple_spur``.
   * - 25
     - Over ten mismatch samples the far lane's spacing is 2.75 to 7.06 ps and its duty 45.9 to
       52.4%, and no mismatch budget was made before sizing.
     - medium
     - The budget is made (note "lanedrive: quadrature and duty over mismatch"). The converters
       alone use the whole 0.8 ps a phase that ten samples under 3 ps allow. A faster lane buffer
       with its fingers as separate instances gave 2.45 to 5.17 ps and 47.4 to 51.0%, at twice the
       bench's CPU time. A duty and skew trim in every lane, with its own detectors and a successive
       approximation in the logic, was built and run, but its comparators were too slow for the
       calibration's steps and three of ten samples stayed over 3 ps (note "lanedrive: trim,
       detector and calibration of each lane"). A second build with resistor-loaded comparators,
       full-swing detectors and 5-bit trims gave 1.06 to 3.55 ps and 49.0 to 51.8% at tt, but its
       trims stopped the lane buffers at ss (note "lanedrive: resistor-loaded comparators,
       full-swing detectors and 5-bit trims"). Status: none landed, rows listed.
     - ``lanes_spacing_mismatch`` and ``lanes_duty_mismatch``, behind the buffer pairs 2.03 to
       5.04 ps and 47.4 to 52.1% in the CI run of commit d69cc9a.
   * - 26
     - The crossing table mixed runs from seven commits, and the lanes were not in it.
     - medium
     - ``make crossings`` runs every block, with the lanes, quadrature and top benches, and
       ``crossings/table.sh`` writes the table only from runs of one clean commit, which it names.
       Status: done.
     - The document "Crossing corners".
   * - 27
     - The oscillator's hold margin was not measured at two passive crossings.
     - medium
     - The end bands' windows reach the ends of 7.04 to 7.36 GHz, where the band search ends on
       them, so the margin is measured wherever the bands cover the range. Status: done, 27.5% and
       1.5% there (note "vco: no hold margin with passives against the transistors").
     - ``vco_hold`` at the crossings.
   * - 28
     - The divider's low end reaches 6.49 GHz at ff, 125 °C and 1.26 V, over the project's
       6.4 GHz row.
     - low
     - The divider grid gains a 6.4 GHz point, so the row reads the limit itself, and the low end
       lies between 6.4 and 6.5 GHz. Four times the divider's bias current brought it to
       6.395 GHz but cut the divider's swing and the duty of the phase buffers of that time at ss,
       so it was not landed (note "qdiv: racing at low input frequency"). Status: the miss stands
       at that crossing and is listed. It needs a divider that races less or a larger drive.
     - ``divider_span_low`` at the crossings.
   * - 29
     - Start-up from reset to lock takes 1.19 to 1.45 ms, almost all of it the bandwidth
       calibration's long windows.
     - low
     - None yet. The time is printed by the model bench at every corner.
     - ``model`` (start-up time).
   * - 30
     - The transistor loop rests 15 to 33 ps from the reference while pfdcp reads 6.4 ps with the
       pump outputs held.
     - low
     - Not explained yet. The note "loop: step runs start at the loop's rest point" keeps both
       figures.
     - ``loop`` against ``pfdcp``.
   * - 31
     - The top bench printed its power "in lock" from a run that had slipped five cycles.
     - medium
     - The top bench prints ``slips`` over its power window and fails when the loop slipped.
       Status: done.
     - ``top`` at every corner and crossing.
   * - 32
     - Two legal points were missing from the crossings: typical transistors at -40 °C and
       1.14 V, where pfdcp's detector deck was said to abort, and fast transistors at 125 °C and
       1.26 V, where the calibration margin is -21 mV and the vco bench printed no band figures.
     - medium
     - Both points join ``make crossings``. The vco bench takes the band step from the end pair,
       so it prints its figures wherever the bands cover the range. The pfdcp abort was not
       reproduced at 220, 225 and 230 MHz nor over ten samples. The calibration stacks now take
       their gates from diode stacks of their own at about a third of the sources' density, with
       eight levels on the UP side and fourteen on the DN side (notes "cpp: calibration margin at
       ff, 125 C and 1.14 V" and "cpp: code steps compress at the slow corner"). Status: done,
       22.3 mV at the fast hot point and 16.2 mV at ff, 125 °C and 1.14 V.
     - ``make crossings`` and ``cal_margin``. pfdcp ran at the nine points on commit ce4df05
       (schematic with the extracted divider), and the row reads 177.9, 82.7 and 203.3 mV at tt,
       ss and ff in the CI run of commit d69cc9a.
   * - 34
     - At ss, -40 °C and 1.14 V the converters gave 45% duty at 87% swing, and under mismatch
       lane outputs lost whole cycles.
     - high
     - The first-stage PMOS runs from a copy of ib. The converters hold 49.4 to 50.5% alone.
     - ``lanes_missed_cycles_cold``, ``converter_duty_temps``.
