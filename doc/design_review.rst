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
