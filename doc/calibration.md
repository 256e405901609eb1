# Calibration

The calibration logic, olenta_cal (rtl/olenta_cal.sv), trims the input offset of the
modulator at start-up. On a rising edge of CAL_START it raises CAL_SHORT, so both Cs1
bottom plates sample VCM. After 256 cycles it runs a binary search over TRIM[5:0], MSB
first. Each step sets the bit under test, waits 64 cycles and sums BS as +1 and -1 over a
window of 32768 cycles. TRIM + 1 raises the input-referred offset by one LSB, so the
converter reads the input as higher. A positive sum therefore means too high a code, and
the bit is cleared. A sum of zero keeps the bit.

A seventh window counts the neighbouring code, and the code with the smaller magnitude of
sum is kept. We take the neighbour one LSB from the sixth window's code L in the
direction of the last decision: L - 1 when the sixth sum was positive, L + 1 otherwise.
Code 63 has no upper neighbour, so there the seventh window counts L again. A tie keeps L.
At the end CAL_SHORT falls and CAL_DONE rises, and TRIM holds the result until the next
search.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | input | 1 MHz clock, BS is sampled on its rising edge |
| rst_n | input | asynchronous reset of every register, active low |
| cal_start | input | a rising edge starts a search, synchronised by two flops |
| bs | input | modulator bitstream, 1 for a positive input |
| cal_short | output | high during a search, shorts the input to VCM |
| trim[5:0] | output | trim code, offset binary |
| cal_done | output | high after a search that ended normally |

Reset leaves CAL_SHORT low, TRIM at 32 and CAL_DONE low.

## Timing

Edges are rising edges of clk, numbered from edge 0, at which CAL_SHORT rises. The BS
value sampled at edge n was made while TRIM held the code set at edge n - 1. Step k
(k = 1 to 7) starts at edge T_k = 256 + 32832 (k - 1).

| Event | Edge |
|---|---|
| CAL_START first sampled high | -2 |
| CAL_SHORT rises, CAL_DONE falls, TRIM set to 32 | 0 |
| Settling, BS not counted | 1 to 256 |
| Code of step k set on TRIM (code 32 for k = 1) | T_k |
| Wait, BS not counted | T_k + 1 to T_k + 64 |
| Window of step k, BS counted | T_k + 65 to T_k + 32832 |
| Decision of step k, next code set | T_k + 32832, the same edge as T_(k+1) |
| CAL_SHORT falls, CAL_DONE rises, TRIM set to the result | 230080 |

TRIM and CAL_SHORT leave the flip-flops about 1 ns after the rising CLK edge, and TRIM's
complements in the trim block switch 1.3 to 2.2 ns after it, while P2 falls 0.84 ns (ff_hot)
to 1.07 ns (ss_cold) after the edge. So the first x1 step after a code change can read up
to 0.18 mV off at the input (0.036 mV of x1 at ss_cold), that cycle alone, and CAL_SHORT
settles 15 to 46 ns before P1DB falls. The 64 cycles of wait keep every window clear of
this. The wait must not be shortened unless TRIM is registered to P1.

## Aborts

The search aborts when the bitstream is missing:

- every bit of a window is equal, or
- BS keeps one value for 64 consecutive counted bits of a window.

The second rule catches a bitstream that stops partway through a window. Such a window
still holds both values, and its sum alone looks like a large offset. A run starts again
at the first counted bit of each window, so bits of the wait never add to it. The abort
acts at the edge that samples the 64th equal bit (T_k + 128 at the earliest). There
CAL_SHORT falls and TRIM returns to 32, while CAL_DONE stays low. A window of equal bits
always holds such a run, so the first rule never acts alone. It is kept as a second check
at the end of the window.

A rising edge of CAL_START starts a search only while the logic is idle, which is after
reset, after CAL_DONE or after an abort. An edge during a search is ignored.

## Python twin

olenta.calsearch runs the same search edge by edge on many lanes at once, for the model
bench. Its `search(step, lanes)` calls `step(trim)` once an edge with the codes driven
since the edge before, and takes back the bit of each lane (+1 or -1) that the logic
samples at that edge. It returns the final code of each lane, whether the lane ended done
or aborted, and the edge at which CAL_SHORT fell.

## Verification

| Bench | Figure | What it runs |
|---|---|---|
| cal_bench | failures, the cases that fail | cocotb 2.1 on Icarus 13, the cases of tests/cases/cal_cases.toml on copies of olenta_cal side by side, each fed from a bit memory by one lane of the model |
| reset_test | unknown_outputs, the output bits ever X or Z | a plain Icarus testbench |

In cal_bench each case places its offset at a code plus a fraction of the LSB, with the
model's nominal parameters and seed 1, so that the ideal residual is that fraction. A
case passes when:

- the search ends as expected, done or aborted,
- a done case leaves a residual (offset plus the trim shift of the final code) of at
  most 0.5 mV in magnitude,
- an aborted case leaves TRIM at 32,
- CAL_SHORT rises at the third edge that samples CAL_START high,
- the outputs hold from the end of the search on,
- TRIM after every edge, the outcome and the end edge equal those of the twin, which runs
  first on the model with the same offsets and seed.

The two restart cases run on a copy of the logic once its first search has ended (after
an abort and after CAL_DONE) and start it again without a reset. The transistors' trim
weights are not binary, so eleven cases run with other weight sets (tests/cases/cal_cases.toml):
rising and falling put 10 % between the LSB and the MSB, 2 % a bit, and carry makes the
step from 31 to 32 0.8 mV, the largest that the trim_step_max row allows. A case may be a
listed miss, which is run and printed with its reason and is not counted in failures.

The bench keeps the bit that the model gave each case at every edge of the twin's run, and
rtl/tb/cal_feed.sv plays these bits into the copies from a memory, so that Icarus runs a
whole search without a call into Python at each edge. Each bit was drawn for the TRIM that
the twin drove, and cal_feed checks before every edge that each copy drives that TRIM. Where
a copy drives another, the simulation waits at that edge while the bench steps the model
again from the copy's own TRIM, so the loop stays closed. A bit fed for any other TRIM fails
its case with the edge named.

The table below is from `signoff sim signoff/olenta.toml cal_bench -j 1`, run on the
calibration files of commit 3e6370c before they were committed (121 s of one core, twin
run included, against 591 s for the bench of commit 71a3255, which fed each bit from Python
at its edge). Every case matched the twin at every edge.

| Case | Offset (mV) | Expected | End edge | Code | Residual (mV) |
|---|---|---|---|---|---|
| mid_code | 0.000 | done | 230080 | 32 | 0.000 |
| code_33_plus | -0.360 | done | 230080 | 33 | 0.090 |
| code_31_minus | 0.360 | done | 230080 | 31 | -0.090 |
| code_16_plus | 7.290 | done | 230080 | 16 | 0.090 |
| code_15_minus | 7.560 | done | 230080 | 15 | -0.090 |
| code_48_minus | -7.290 | done | 230080 | 48 | -0.090 |
| code_47_plus | -6.660 | done | 230080 | 47 | 0.090 |
| code_8_minus | 10.665 | done | 230080 | 8 | -0.135 |
| code_24_plus | 3.735 | done | 230080 | 24 | 0.135 |
| code_40_minus | -3.780 | done | 230080 | 40 | -0.180 |
| code_56_plus | -10.620 | done | 230080 | 56 | 0.180 |
| code_36_half | -1.575 | done | 230080 | 35 | -0.225 |
| code_3_plus | 13.095 | done | 230080 | 3 | 0.045 |
| code_61_minus | -13.095 | done | 230080 | 61 | -0.045 |
| bottom_code_plus | 14.445 | done | 230080 | 0 | 0.045 |
| top_code_minus | -13.995 | done | 230080 | 63 | -0.045 |
| rising_code_32_plus | 0.090 | done | 230080 | 32 | 0.090 |
| rising_carry_31_middle | 0.504 | done | 230080 | 31 | -0.504 (listed miss) |
| rising_carry_15_middle | 8.424 | done | 230080 | 15 | -0.360 |
| rising_code_3_plus | 14.517 | done | 230080 | 3 | 0.045 |
| rising_top_code_minus | -14.877 | done | 230080 | 63 | -0.045 |
| falling_carry_31_plus | -0.018 | done | 230080 | 32 | -0.018 |
| falling_carry_15_middle | 6.426 | done | 230080 | 15 | -0.090 |
| falling_code_47_minus | -6.579 | done | 230080 | 47 | -0.135 |
| falling_bottom_code_plus | 13.005 | done | 230080 | 0 | 0.045 |
| carry_31_middle | 0.400 | done | 230080 | 31 | -0.400 |
| carry_31_quarter | 0.600 | done | 230080 | 31 | -0.200 |
| stuck_low_from_reset | 0.000 | abort | 384 | 32 | |
| stuck_high_from_reset | 0.000 | abort | 384 | 32 | |
| stuck_high_from_fourth_window | -5.580 | abort | 98880 | 32 | |
| cal_stuck_bitstream | 5.265 | abort | 213760 | 32 | |
| restart_after_abort | 3.825 | done | 230080 | 23 | -0.225 |
| restart_after_done | -3.465 | done | 230080 | 40 | 0.135 |

cal_stuck_bitstream holds BS at 0 from edge 213697, halfway through the seventh window.
code_36_half sits exactly between codes 35 and 36, where either is right.
rising_carry_31_middle is a listed miss: the rising set steps 1.008 mV from 31 to 32, which
the trim_step_max row already rejects on transistors, so half that step plus the count
error leaves 0.504 mV against 0.5 mV. With the 0.8 mV carry that the row allows the worst
residual is 0.400 mV (carry_31_middle).

reset_test runs olenta_digital, which also holds the decimator (doc/decimator.md), and
samples the outputs 1 ns after every rising edge, 2941 edges in all, in three
parts: known inputs with a search started, a stuck bitstream that aborts followed by a
restart, and BS unknown (X) from a reset on with a search started. It also counts every
register that is unknown at the first edge after each reset, and fails the run if there
is one. A default arm would turn an unreset state register into a known state after one
clock and hide it from the outputs.

The planted fault cal_window_short makes every step one cycle short. Its residuals still
pass, because a window of 32767 bits decides almost as one of 32768 does. The bench
catches it through the twin. Every search ends one edge early per step (230073 instead
of 230080) and TRIM changes early at every step. With the fault applied to a copy, the
bench of commit 3e6370c fails every case but the two that abort at edge 384, in 145 s of one
core, since the model is stepped again from each early change of TRIM, against 668 s for the
bench of commit 71a3255 with the same fault and the same table and messages.
