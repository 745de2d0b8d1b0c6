# logic: duty and quadrature calibration of the lanes

Every receive lane has three 4-bit trims, the duty cycle of its I pair (duty_i), that of its Q
pair (duty_q) and the I-to-Q skew (skew), and one detector bit for each. The codes are offset
binary with code 8 at the middle. A detector bit of 1 means that the quantity is above its target
and the code must come down. lane_cal in the control logic sets all twelve codes at once by a
4-step successive approximation, and then holds them.

## Operation

After reset the calibration is pending and enabled, so it starts by itself as soon as the
sequencer reaches Locked. It first waits until every lane reports ready (lane_ready, high once
the lane's clock toggles). Every code is then set to 8, and each of four steps waits the settle
count, samples the detector bits and clears the step's bit in every code whose detector reads 1,
setting the next lower bit at the same time. After the fourth step done is set and the codes are
held until the next run. All four lanes run in parallel, so a run takes the wait for ready plus
four settle counts and a few cycles for the synchronisers.

| Setting | Value | Time at fref = 225 MHz |
|---|---|---|
| settle count | 16·2^s ctrl_clk cycles, s = 2 after reset | 64 cycles, 0.57 µs |
| wait for ready | at most 1024 ctrl_clk cycles | 9.1 µs |
| whole run after ready | about 4·64 + 4 cycles | 2.3 µs |

lane_detect and lane_ready are asynchronous to ctrl_clk and pass through two-flop synchronisers.
Their two cycles of latency fall inside the settle count, which is at least 16 cycles.

The calibration never writes to the sequencer and runs only while it is in Locked, so it cannot
restart the band search or the pump calibration. If the loop leaves Locked, or enable is cleared
or manual set during a run, the run stops where it is and stays pending. It starts again from
code 8 once it is allowed again. A restart of the whole sequence (control[0]) also makes it
pending, so the lanes are calibrated again after the next lock.

## Failure

A lane that gives no ready within 1024 cycles of the start, or drops ready during the steps, ends
the run with fail set and every code back at 8. The fail bit joins the cal_fail output and
status[1], and fail_cause[4] names it. The sequencer keeps its own cal_fail for the lock
decision, so a lane failure leaves the loop and the lock output untouched. lock and cal_fail
both high therefore means a locked PLL whose lanes were not calibrated. Note that the steps
themselves always end after four settle counts, so the ready timeout bounds the whole run.

A write of rerun clears done, fail and fail_cause[4] and starts a new run. Every lane must give
ready for a run to pass, so a lane without a clock is left to the manual codes.

## Registers

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0xE | lane_cal | [0] enable, [1] rerun (write 1, reads 0), [2] manual, [3] done (read only), [4] fail (read only), [7:5] s, a settle count of 16·2^s cycles | 0x41 |
| 0xF | lane_code | [7:4] index, [3:0] code at the index | 0x08 |

The index of lane_code is lane·3 + trim, with trim 0 for duty_i, 1 for duty_q and 2 for skew, the
same order as lane_trim (bit lane·12 + trim·4 + b). A write sets the index, and a read returns
the code in use there (0 for an index above 11). In manual the data field of a write is also
taken as the code at the new index, so to read a code in manual we write it back with its own
value. Outside manual the data field is ignored, so reading back the calibrated codes never
disturbs them.

Setting manual stops the calibration and keeps the present codes, so a designer can start from
the calibrated set and move one code. For example, writing 0x45 to lane_cal and then 0x5B to
lane_code sets the skew trim of lane 1 to 11 (index 5) and leaves the other eleven codes alone.
Clearing manual returns the codes to the calibration only through a new run, which is pending if
a rerun or restart was written meanwhile.

Bits [7:3] of control (0x0) are still free.

## Logic bench

The logic bench closes the Verilated logic around the loop model and drives a behavioural lane
model from the testbench. Each trim has its own hidden optimum (3.4, 11.7, 8.2, 14.6, -0.3, 6.5,
9.9, 15.4, 5.1, 12.3, 1.8 and 7.6 in index order, two of them outside the code range), its
detector reads 1 while the code seen 100 ns earlier is above that optimum, and ready has one bit a
lane. The three cases run at tt:

| Case | What it checks | Result |
|---|---|---|
| lanes | default run after lock, lane 3 ready 3 µs late, every code within one LSB of its optimum by lane_trim and by read-back, done, lock held | done 5.30 µs after lock, worst code error 0.9 LSB |
| lane_unready | lane 1 never ready, cal_fail with fail_cause 0x10 only, codes at 8, lock held; a rerun in which lane 2 drops ready during the second step; a last rerun with every lane ready | cal_fail 1024 cycles after lock and 3 cycles after the drop, last rerun ends in done with cal_fail clear |
| lane_manual | twelve manual codes reach lane_trim and read back, stay through a rerun in manual, and the calibration returns when manual is cleared | 0 codes wrong |

The registers case checks the reset values of lane_cal, lane_code, fail_cause and lane_trim, and
the Icarus reset test counts lane_trim with the other outputs (191 bits, none unknown).

These results come from `signoff sim signoff/akaquadclock.toml logic` at commit b20f609 (model
parameter file of tt, RTL in Verilator and Icarus). The bench printed failures = 0 over 19 cases
and reset_unknowns = 0. We also checked that the cases catch a swapped detector polarity (lanes
and lane_manual fail) and a ready timeout of 2048 cycles (lane_unready fails), and that the band
comparison fault of the sign-off still fails the bench (failures = 20).

`make logic-synth` at the same commit maps the logic to 2725 cells and 43,099 µm² at the typical
corner, against 2092 cells and 32,509 µm² before the lane calibration.

## Routed logic

lane_detect and lane_ready are bounded in the flow's SDC like lockwin and rst_n (an input delay
of 0 against clk, a max delay of 4 ns and no hold check), because their synchronisers would
otherwise be unconstrained endpoints and the timing script stops on those. lane_trim comes
straight from flops and takes the output budget of every other output.

`signoff sim signoff/akaquadclock.toml flow` at commit 2c63f97 (the RTL and SDC of b20f609; routed
logic, stock ORFS flow) printed violations = 0 (router 0, antenna 0, KLayout 0), slack_slow_ns =
0.323 (setup 1.995, hold 0.323) and slack_fast_ns = 0.1003 (setup 3.493, hold 0.1003). The run took
5.7 minutes wall and 7.9 CPU-minutes on a shared machine.
