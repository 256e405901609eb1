# CPU budget of the CI run

CI must finish within 30 minutes on 8 cores and within 150 CPU-minutes, because a later CI
machine may have only 2 cores. The landed run spent most of its CPU on transients that the
rows do not need at that length: the first-integrator trim deck over 30 mismatch samples,
the offset deck over 30 samples, and the dc bench's whole-modulator runs. This note gives
where the time went, what changed, and every figure before and after.

## Where the time went

The design review's measurement of the landed run (205 CPU-minutes for 1874 s on 8 cores)
put 87 CPU-minutes in the 33 trim runs, 40 in the 33 offset runs, 20 in dc, 19 in the
model bench and 9 in the sine bench. The machine of this work is slower: the offset deck at
tt took 170 s of CPU here (alone with one other run) against 95 s in that measurement, and
the trim deck 293 s against 158 s, so the same run would cost about 1.8 times as much here.
Measured here with `signoff sim signoff/olenta.toml BENCH --corner CORNER -j 1` at commit
71a3255:

| Bench | Runs in CI | CPU s a run | CPU-minutes in CI |
|---|---|---|---|
| trim | 3 corners and 30 samples | 293 (tt) | about 160 |
| offset | 3 corners and 30 samples | 170 (tt) | about 94 |
| dc | 3 corners | 1699 (tt) | about 85 |
| model | 3 corners | 735 (tt) | about 37 |
| cal_bench | 1, and again for a planted fault | 593 | about 20 |

Runs went side by side with up to eight others on the 8-core machine, so a CPU time can be
up to about 40 % above what the same run takes alone.

## Trim carries on sc1 and trim alone

The trim_step_min and trim_step_max rows hold the steps at the major carries (15 to 16,
31 to 32, 47 to 48) and at mid code over the 30 mismatch samples. They ran the
first-integrator trim deck, twelve codes in 57 cycles of the whole first integrator with
int2, clkgen and refsel at reltol 1e-4. The carries come from the trim array's units and
switches and from sc1's Cs1, so a new deck, benches/trim_carry.sp, reads them on sc1 and
trim alone, both extracted. S1P and S1M are held at the VREFN reset level, G1 at 0.6 V and
O1 at VCM through 100 Ohm, the phases and reference selects come from bench sources with
clkgen's t_d and t_no, and the charge that each P2 moves into S1M less that into S1P is
integrated. Two cycles of opposite bits give the reference charge, 2 Cs1 times 0.9 V, so the
reading carries sc1's own Cs1 with its wiring: the extracted sc1 couples its bottom plate to
S1 by another 0.115 pF, and Cs1 reads 2.111 pF at tt against 2.000 pF for the four units.
A first cut that read against a replica of the four units read every step about 5 % high
for that reason. Then seven codes follow, one cycle each, with the bottom plates floating
in P2, so each P2 moves the trim charge alone. A cycle with no reference is left unread
after the reference cycles, because Ci1's floating plate still brings 0.2 % of the last
reference step into it.

The reading needs the step to about 1e-5 of a P2's charge. Against reltol 1e-5, 3e-5 read
every step within 0.002 mV and 1e-4 within 0.008 mV, so the deck runs at 3e-5, 19 s at tt.

Steps in mV, first-integrator trim deck of commit 71a3255 against trim_carry, each run
with `signoff sim signoff/olenta.toml BENCH --corner CORNER --samples 0`:

| Step | tt, trim | tt, trim_carry | ss_cold, trim | ss_cold, trim_carry | ff_hot, trim | ff_hot, trim_carry |
|---|---|---|---|---|---|---|
| 32 to 33 | 0.4495 | 0.4507 | 0.4672 | 0.4748 | 0.4282 | 0.4280 |
| 15 to 16 | 0.4489 | 0.4435 | 0.4728 | 0.4658 | 0.4276 | 0.4181 |
| 31 to 32 | 0.4313 | 0.4331 | 0.4636 | 0.4535 | 0.4020 | 0.4123 |
| 47 to 48 | 0.4404 | 0.4468 | 0.4764 | 0.4661 | 0.4294 | 0.4212 |
| CPU s | 293 | 19 | 420 | 20 | 372 | 20 |

Every step agrees within 0.0103 mV, half the 0.02 mV spread of a step in the trim deck
(doc/notes/bench-steps-offset-trim-dc-model.md). The shift of a code far from 32 reads about
2 % larger on sc1 and trim alone (7.310 against 7.162 mV from 32 to 48 at tt), so the range
and the model's bit weights stay with the first-integrator deck.

Over the 30 samples (`signoff sim signoff/olenta.toml trim_carry`, 502 CPU s for the 30
runs), the smallest step reads 0.424 to 0.443 mV (worst sample 27) and the largest 0.450 to
0.453 mV (worst sample 18). The trim deck in the CI run of commit fbe6d6a read 0.421 to
0.446 and 0.447 to 0.464 mV. The new spread is narrower at the top because the trim deck's
own 0.02 mV spread no longer adds to it.

The trim deck keeps the three corners, for the trim_range and trim_polarity rows and for
the model's weights. It now reads eight codes (32, 33, 34, 36, 40, 48, 0 and 63), 41 cycles
in all, since no row reads its carries any more, and it runs with KLU. Its range check used to
print no range unless every carry step was positive at that corner, so the carries at the
corners now have rows of their own on trim_carry (trim_carry_min_corners and
trim_carry_max_corners): 0.412 to 0.454 mV smallest and 0.428 to 0.475 mV largest over the
three corners, in 50 CPU s for the three runs (`signoff sim signoff/olenta.toml trim_carry
--samples 0` at commit 36f7ebd).

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| step_mv | 0.4495 | 0.4467 | 0.4672 | 0.4666 | 0.4282 | 0.4235 |
| shift_low_mv | -14.327 | -14.339 | -15.019 | -15.020 | -13.630 | -13.645 |
| shift_high_mv | 13.905 | 13.899 | 14.551 | 14.544 | 13.239 | 13.225 |
| range_mv (row: at least 12) | 13.905 | 13.899 | 14.551 | 14.544 | 13.239 | 13.225 |
| a1 | 0.200373 | 0.20037 | 0.20023 | 0.20023 | 0.20045 | 0.20045 |
| CPU s | 293 | 273 | 420 | 288 | 372 | 252 |

Every figure moved by less than 0.015 mV, within the 0.02 mV spread of a step. Code 0
now follows code 48 rather than 16, and no row reads it, since the range is the high side
at every corner. The KLU solver alone, with the twelve codes, moved no step by more than
0.0041 mV and the range by 0.005 mV at most.

## Offset windows

The offset deck read three windows of six steps each (calibration mode at +0.45 V and at
-0.45 V, then normal mode), 32 cycles in all. A window now holds two steps, one of each
bit, which is the least that cancels the reference. After each change only the steps that
hold it are skipped, not one more for margin, so a run is 18 cycles. The deck also runs
with KLU. The steps were taken one at a time, each within the spreads: four steps a
window (26 cycles) moved every figure by 0.0034 mV or less, two steps (20 cycles) by
0.0044 mV or less, and dropping the margin steps moved no reading by more than 0.0015 mV
from the 20-cycle deck. A recovery of 3 cycles instead of 6 was tried too and moved the
calibration-mode readings by up to 0.011 mV and the isolation at tt from 0.0014 to
0.0073 mV, so the recovery stays. Before is commit 71a3255, after is the 18-cycle deck.

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| offset_mv | 0.2205 | 0.2199 | 0.2213 | 0.2233 | 0.2227 | 0.2230 |
| cal_pos_mv | 0.2267 | 0.2275 | 0.2270 | 0.2275 | 0.2326 | 0.2282 |
| cal_neg_mv | 0.2253 | 0.2258 | 0.2252 | 0.2254 | 0.2283 | 0.2310 |
| mode_gap_mv (row: at most 0.1) | 0.0055 | 0.0067 | 0.0048 | 0.0032 | 0.0078 | 0.0066 |
| isolation_mv (row: at most 0.05) | 0.0014 | 0.0017 | 0.0017 | 0.0022 | 0.0043 | 0.0028 |
| CPU s | 170 | 92 | 225 | 99 | 213 | 93 |

Every figure moved by 0.0044 mV or less, within the spreads of the previous note: 0.01 mV
for an offset, 0.015 mV for the mode gap and 0.005 mV for the isolation. The CPU times
before ran beside one to eight other runs, and those after beside three to four.

Mismatch samples 1 to 3 at tt (`--samples 3`), with the 20-cycle deck:

| Sample | offset_mv before | after | mode_gap_mv before | after | isolation_mv before | after |
|---|---|---|---|---|---|---|
| 1 | 0.2365 | 0.2382 | 0.0015 | 0.0019 | 0.0020 | 0.0028 |
| 2 | 0.2833 | 0.2864 | 0.0009 | 0.0065 | 0.0004 | 0.0023 |
| 3 | 0.3355 | 0.3371 | 0.0053 | 0.0034 | 0.0069 | 0.0048 |

The largest move is 0.0056 mV on a mode gap, against its 0.015 mV spread.

## dc bench

Each input still runs from reset in a run of its own, but its 100-cycle window now starts
20 cycles after reset rather than 40, and the deck runs with KLU. The bits of the runs
before show that the loop has left its start by then: read from cycle 20 instead of 40,
the same runs give errors of 0.041 to 0.305 % FS, against 0.005 to 0.117 % FS, and most
of that is where the window falls on a long pattern (at ss_cold, +0.45 V reads 0.036 % FS
from cycle 40, 0.148 from 30 and 0.305 from 20). So the 0.3 % FS spread of these densities
that the previous note gives stands, and the figures below move within it. A run is 124
cycles instead of 144. The three runs go at once only as far as the machine has cores.

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| density_minus_half | -0.50005 | -0.49990 | -0.50102 | -0.49964 | -0.50076 | -0.50132 |
| density_zero | 0.00061 | 0.00041 | 0.00117 | 0.00188 | 0.00010 | 0.00061 |
| density_plus_half | 0.49919 | 0.50041 | 0.50036 | 0.49659 | 0.50066 | 0.50046 |
| error_pct, largest (row: at most 1) | 0.081 | 0.041 | 0.117 | 0.341 | 0.076 | 0.132 |
| model_density_minus_half | -0.49949 | -0.49898 | -0.50056 | -0.49919 | -0.50056 | -0.49919 |
| model_density_zero | 0.00041 | 0.00061 | 0.00041 | 0.00071 | 0.00041 | 0.00061 |
| model_density_plus_half | 0.50056 | 0.50025 | 0.50056 | 0.50025 | 0.50056 | 0.50025 |
| model_gap_pct, largest (row: at most 1) | 0.137 | 0.092 | 0.076 | 0.366 | 0.031 | 0.214 |
| whole bench, CPU s | 1699 | 1202 | 1732 | 1209 | 1606 | 1161 |

## Model bench

The model bench runs the offset and trim decks as they now are, so it changed with them.

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| sndr_db (row: at least 80) | 93.04 | 93.07 | 93.73 | 93.78 | 92.33 | 92.18 |
| residual_mv (row: at most 0.5) | 0.2679 | 0.2721 | 0.2705 | 0.2706 | 0.2729 | 0.2505 |
| offset_mv | 0.2205 | 0.2206 | 0.2213 | 0.2242 | 0.2227 | 0.2226 |
| cal_offset_mv | 0.2260 | 0.2260 | 0.2261 | 0.2271 | 0.2305 | 0.2295 |
| lsb_mv | 0.4495 | 0.4467 | 0.4672 | 0.4666 | 0.4282 | 0.4235 |
| CPU s | 735 | 565 | 901 | 570 | 809 | 545 |

SNDR moved by 0.15 dB or less. The residual is the worst over 410 to 450 offsets on a grid
of 1/8 step, so it moves with the step and with where the grid falls against the count
error of the seventh window: 0.022 mV at ff_hot, where the step moved by 0.005 mV.

## Whole-modulator decks

sine, mode_change, startup and power run with KLU. It takes the same time points (3880
accepted and 905 rejected in 24 cycles of the dc deck at tt either way) and solves each in
less time: those 24 cycles took 89.0 s without and 74.5 s with KLU, side by side. The bits
change after the first small difference, so the figures that rest on bits move within
their spread (doc/notes/bench-steps-core.md gives 0.03 % FS for the sine).

| Bench | Figure | Corner | Before | After | CPU s before | CPU s after |
|---|---|---|---|---|---|---|
| sine | amplitude_error_pct (row: at most 1) | tt | 0.0176 | 0.0267 | 1137 | 983 |
| mode_change | error_pct (row: at most 1) | tt | 0.0763 | 0.0967 | 516 | 457 |
| startup | settle_us (row: at most 50) | tt | 23.95 | 23.95 | 220 | 200 |
| startup | settle_us | ss_cold | 24.95 | 22.95 | 199 | 221 |
| startup | settle_us | ff_hot | 22.95 | 22.95 | 225 | 214 |
| power | power_mw (row: at most 0.72) | tt | 0.22288 | 0.22288 | 134 | 131 |

Start-up at ss_cold moved by two cycles, the spread that the step-cap runs found. On these
short decks the CPU times differ by less than the scatter of runs sharing the machine.

## cal_bench

The calibration bench fed each copy of olenta_cal its bit from Python at every clock edge,
about 460,000 edges in its two rounds, and it ran once in the specification check and once
more for the planted fault cal_window_short, whose run alone set several minutes of the
CI's wall time. It now keeps the bits that the model gave each case during the twin's run
and plays them from a memory in rtl/tb/cal_feed.sv, which checks before every edge that each
copy drives the TRIM that its bit was drawn for. Where a copy leaves that plan, the
simulation waits at the edge while the model is stepped again from the copy's own TRIM, so
the loop stays closed (doc/calibration.md). The table of results is the same row for row,
and the planted fault still ends in 30 failures.

| Run | CPU s before | CPU s after |
|---|---|---|
| `signoff sim signoff/olenta.toml cal_bench -j 1` | 591 | 121 |
| `python3 -m olenta.calbench` under cal_window_short, on a patched copy (wall s) | 668 | 145 |

## Order and time printing

The sign-off run starts its runs in the order of the rows, so the sine run, which alone takes
about 16 CPU-minutes here, started 13 minutes into the specification check of the CI run
below, and the dc and model runs after it. Listing those benches first in
signoff/olenta.toml did not change that order, so they keep their old places. The unit
tests now run beside the layout build and the sign-off instead of before them. .ci/run
prints the CPU time of the whole test command beside its wall time, from the resource usage
of every process that was waited for.

## Clock bench

The clock bench (t_d and t_no at ff_hot, in both modes) runs the whole core for 7.2 us with
the step capped at 0.2 ns, and the planted fault clkgen_load_on_phase runs it again, so it
set most of the fault phase. With KLU it printed all 18 of its figures to the last digit
in 280 s of CPU against 345 s, side by side in copies of its run folder. A cap of 0.5 ns
took 124 s but moved t_d by 0.1 ns, and was not taken, since an edge bench keeps its step.

## The CI run

A clean clone of commit 3e6370c with an empty HOME (`HOME=... CI=true bash .ci/run`) took
2260 s and 236.6 CPU-minutes (user 14120 s, system 79 s). The specification check took
1882 s and the planted faults 367 s, all three caught. Every row measured was met. The flow
bench did not run to its end: make test now starts its parts with make's -j2, and those job
flags reached the stock flow's make, whose steps raced ("No rule to make target
2_1_floorplan.sdc"). flow/run.py now drops the job flags (commit dff25be), and the flow
bench then met its rows with the job flags set (`MAKEFLAGS=-j2 signoff sim
signoff/olenta.toml flow`, route violations 0, setup slack 385.21 ns, hold slack 0.17 ns,
7.6 CPU-minutes). The failed sign-off stopped make test before the drawn blocks'
configurations, which each passed when run alone. The clock bench's KLU came after that run.

By run folder (the time from a run's first file to its last, one ngspice run a folder, so
about its CPU time, except dc, which runs three at once for part of its time):

| Bench | Runs | Minutes | Started, min into the check | Ended |
|---|---|---|---|---|
| offset | 33 | 73.8 | 0.2 | 30.0 |
| dc | 3 | 36.1 | 11.7 | 24.9 |
| model | 3 | 33.2 | 14.5 | 26.4 |
| sine | 1 | 19.8 | 11.5 | 31.3 |
| trim | 3 | 15.3 | 7.4 | 15.2 |
| startup | 3 | 11.5 | 10.8 | 15.0 |
| trim_carry | 30 | 11.4 | 25.2 | 28.0 |
| mode_change | 1 | 7.9 | 19.2 | 27.1 |
| clkgen | 1 | 7.2 | 24.2 | 31.3 |
| cmfb1 | 3 | 5.1 | 9.2 | 11.1 |
| cal_bench | 1 | 4.0 | 15.2 | 19.1 |
| every other bench | 26 | 10.5 | | |

With all eight cores busy a run takes about 1.4 times the CPU that it takes beside three
others (the offset deck at tt, 134 s against 92 s), so the CPU-minutes of a loaded CI run
stand above the sum of single runs. The specification check is bound by CPU and by its
longest run at once: the sine run starts 11.5 minutes in, when the runs of the rows before
its own are under way, and ends with the check.

## What each change costs

Each change's cost is its runs in one CI run times the change in CPU time of a run, from
the single runs of this note, negative for a saving. Runs alone and runs beside seven others
differ by up to 1.4 times, so these add up to more than the design review's 205
CPU-minutes times the machine's 1.8 would give, and they are estimates.

| Change | Runs in a CI run | CPU s a run, before and after | CPU-minutes |
|---|---|---|---|
| carries over mismatch on trim_carry | 30 samples | 293 and 19 (tt) | about -137 |
| trim deck with eight codes and KLU | 6 (trim, model) | 372 to 420 and 252 to 288 | about -13 |
| offset deck of 18 cycles with KLU | 39 (offset, dc, model) | 170 and 79 (tt, alone) | about -59 |
| dc window from cycle 20 and KLU | 3 | 1606 to 1732 and 1161 to 1209 | about -24 |
| KLU in sine, mode_change, startup and power | 6 | 1137 and 983 (sine), 516 and 457 (mode_change) | about -4 |
| calibration bench from a bit memory | 2 (with the fault run) | 591 and 121, 668 and 145 | about -17 |
| clock bench with KLU | 2 (with the fault run) | 345 and 280 | about -2 |
| trim_carry bench, new | 30 | 23 in the CI run | +11.4 (in the first line) |
| unit tests beside the sign-off | 1 | | 0, and 2 minutes less wall time |

The run still misses the 30-minute aim and the 150 CPU-minutes, and the ci_wall_time row
stays in signoff/pending with these figures.

## Third round

The landing CI of commit c8fad5b took 2343 s. The run of 3e6370c above shows why the
wall time stayed long: the sine run, 20 minutes under load, could only start 11.5 minutes
in, after the 30 offset samples and the other rows ahead of it, and the clock bench and its
planted fault kept the fault phase at six minutes. Runs beside seven others also cost
about 1.85 times their CPU time alone on this machine (the offset deck for 4 us at tt:
14.5 CPU s alone, 16.3 beside one other, 20.3 beside three, 23.8 beside five and 26.8
beside seven), so every CPU-minute saved alone saves nearly two in CI. This round cuts the
offset and trim decks, the clock bench and the sine's wall time.

### Recovery of the offset and trim decks

We ran the offset deck at nominal with 20 cycles of recovery and read the
calibration-mode offset from every pair of consecutive steps, at tt and at ss_cold. From
the first full cycle in calibration mode on, the pairs scatter by about 0.003 mV and
drift by about 0.005 mV over 15 cycles, with no settling step that a longer recovery
would remove:

| Pair (steps of cycles) | tt, mV | ss_cold, mV |
|---|---|---|
| 6 and 7 | 0.2268 | 0.2288 |
| 7 and 8 | 0.2214 | 0.2341 |
| 8 and 9 | 0.2288 | 0.2304 |
| 10 and 11 (the old first window) | 0.2275 | 0.2275 |
| 15 and 16 | 0.2278 | 0.2252 |
| 22 and 23 | 0.2241 | 0.2265 |

The recovery is now two cycles, so a run is 14 cycles instead of 18. An odd recovery
must not be used: it places the input change of the deck in a cycle of positive step, and
that change then leaves about 5 uV in the next step as well, which the single skipped step
does not cover. With a recovery of 3 the isolation read 0.018 mV at tt. The deck says so.

| Figure | tt, 6 | tt, 2 | ss_cold, 6 | ss_cold, 2 | ff_hot, 6 | ff_hot, 2 |
|---|---|---|---|---|---|---|
| offset_mv | 0.2199 | 0.2227 | 0.2233 | 0.2247 | 0.2230 | 0.2248 |
| cal_pos_mv | 0.2275 | 0.2268 | 0.2275 | 0.2288 | 0.2282 | 0.2291 |
| cal_neg_mv | 0.2258 | 0.2292 | 0.2254 | 0.2313 | 0.2310 | 0.2248 |
| mode_gap_mv | 0.0067 | 0.0053 | 0.0032 | 0.0053 | 0.0066 | 0.0022 |
| isolation_mv | 0.0017 | 0.0024 | 0.0022 | 0.0026 | 0.0028 | 0.0043 |

The largest move is 0.0062 mV on a calibration-mode reading, within the 0.01 mV spread
of an offset, and the isolation moved by 0.0015 mV at most, within its 0.005 mV. The
tt and ss_cold columns come from copies of the sign-off run folders at c8fad5b with only
the recovery changed, ff_hot from `signoff sim signoff/olenta.toml offset --corner
ff_hot --samples 0` on the new deck. A reset of one cycle read as well, but the benches
keep the datasheet's three cycles.

The first-integrator trim deck takes the same two-cycle recovery and reads each code from
two steps instead of four, so it runs 21 cycles instead of 41. The first step of each
window still holds the code change, as before. `signoff sim signoff/olenta.toml trim`,
before from the CI run of 3e6370c:

| Figure | tt before | tt after | ff_hot before | ff_hot after |
|---|---|---|---|---|
| step_mv | 0.4467 | 0.4467 | 0.4235 | 0.4213 |
| shift_low_mv | -14.339 | -14.335 | -13.645 | -13.654 |
| shift_high_mv | 13.899 | 13.900 | 13.225 | 13.238 |
| range_mv (row: at least 12) | 13.899 | 13.900 | 13.225 | 13.238 |
| a1 | 0.20037 | 0.20037 | 0.20045 | 0.20045 |

Every figure moved by 0.013 mV or less, within the 0.02 mV spread of a step. The model
bench runs both decks, and at ff_hot it read 92.29 dB and a residual of 0.2524 mV
(92.18 dB and 0.2505 mV before) with 164 s in its block runs instead of 545.

### Clock bench

The clock bench capped every step at 0.2 ns for 7.2 us. It now runs at reltol 1e-4 with a
5 ns cap, and the truncation error sets the step at the edges. Against a run capped at
0.1 ns at ff_hot, in copies of the run folder of 3e6370c:

| Figure, ns | 0.2 ns cap (CI run of 3e6370c) | 0.1 ns cap | reltol 1e-4, 2 ns cap | reltol 1e-4, 5 ns cap |
|---|---|---|---|---|
| t_d_int1_p1 | 8.554 | 8.577 | 8.582 | 8.578 |
| t_d_int2_p1 | 6.501 | 6.546 | 6.537 | 6.544 |
| t_d_int1_p2 | 6.903 | 7.489 | 7.489 | 7.486 |
| t_d_int2_p2 | 6.251 | 6.256 | 6.251 | 6.248 |
| t_no_int1_p1 | 6.907 | 7.591 | 7.595 | 7.590 |
| t_no_int2_p1 | 7.593 | 7.589 | 7.598 | 7.597 |
| t_no_int1_p2 | 8.211 | 8.210 | 8.214 | 8.215 |
| t_no_int2_p2 | 8.295 | 8.610 | 8.622 | 8.620 |
| t_d_int1_p1_cal | 8.538 | 8.549 | 8.542 | 8.543 |
| t_d_int2_p1_cal | 6.544 | 6.546 | 6.530 | 6.541 |
| t_d_int1_p2_cal | 6.903 | 6.896 | 6.894 | 6.894 |
| t_d_int2_p2_cal | 6.252 | 6.254 | 6.252 | 6.247 |
| t_no_int1_p1_cal | 6.946 | 6.939 | 6.947 | 6.946 |
| t_no_int2_p1_cal | 7.586 | 8.538 | 8.574 | 8.588 |
| t_no_int1_p2_cal | 8.172 | 8.175 | 8.176 | 8.177 |
| t_no_int2_p2_cal | 8.294 | 8.285 | 8.291 | 8.295 |
| t_d (row: at least 3) | 6.251 | 6.254 | 6.251 | 6.247 |
| t_no (row: at least 5) | 6.907 | 6.939 | 6.947 | 6.946 |
| CPU s | about 280 | 367 | 49 | 38 |

The 5 ns run lies within 0.05 ns of the 0.1 ns run on every figure. Four figures of the
0.2 ns run differ by 0.3 to 1 ns from all three others. The bench converts a zero input,
and that run's bits differed, so other reference selects moved in the timed cycles. Each
reading is a real edge of the circuit, but the rows' worst figures come from the edges
that every run shares. The planted fault clkgen_load_on_phase still fails clk_t_no with
the new deck (-0.955 ns, in a patched copy at ff_hot).

### Sine in two records

The sine bench converted one input period after the sinc3 start-up, 292 cycles in one
ngspice run, the longest run of CI. The bench (olenta/sinebench.py) now runs two records
of 164 cycles side by side, one starting the sine at phase 0 and one at 180 degrees, each
from reset, and fits one sine to both (olenta.sinefit.fit_records). Each record drops the
two outputs of the sinc3 start-up, so the fit sees the same sixteen output phases as the
single record did, for 12 % more CPU time and about half the wall time. At tt the
amplitude error read 0.040 % FS against 0.027 % FS in the CI run of 3e6370c, within the
few hundredths of a percent that the bits' spread gives this figure
(doc/notes/bench-steps-core.md), in 731 CPU s for both records run beside other work.
The old record also ran 12 cycles past the last bit that its fit read.

### Step caps of the other whole-modulator decks

startup, power, cmfb1 and mode_change now cap the step at 20 ns instead of 10 ns. The
caps were measured for the first three when they were chosen (doc/notes/bench-steps-core.md):
at 20 ns the start-up times, CMFB recovery times and power stayed within the spread of the
finer caps, for about a quarter less CPU time. mode_change read 0.076 % FS at tt with the
20 ns cap against 0.097 % FS before. The dc bench keeps its 20 ns cap. A 100 ns cap kept
x1 and x2 within 0.12 mV of the 20 ns run at every sampling instant of 30 cycles at tt
until the first bit that differed, for 10 % less CPU time, but in the CI run below it read
DC errors of up to 0.977 % FS (doc/notes/dc-step-cap.md), so it was taken back.

### Drawn configurations

The three drawn blocks' configurations ran one after another after the modulator's. They
now run beside it (`make signoff` with make's jobs), each printing its report when it ends.

### dc window

The dc runs now skip 4 bits after reset instead of 20, so a run is 108 cycles instead of
124. Reset leaves both integrators empty with O1 at its working common mode (reset bench),
so the loop starts at once. Error in % FS of the same bits of the CI run of 3e6370c, read
with the window of 100 bits starting after the skip given:

| Corner, input | 0 | 2 | 4 | 6 | 8 | 10 | 12 | 15 | 20 |
|---|---|---|---|---|---|---|---|---|---|
| tt, -0.45 V | 0.051 | 0.046 | 0.015 | 0.005 | 0.031 | 0.031 | 0.005 | 0.010 | 0.010 |
| tt, 0 V | 0.031 | 0.031 | 0.010 | 0.010 | 0.010 | 0.000 | 0.020 | 0.020 | 0.041 |
| tt, +0.45 V | 0.005 | 0.015 | 0.005 | 0.015 | 0.036 | 0.046 | 0.046 | 0.046 | 0.041 |
| ss_cold, -0.45 V | 0.056 | 0.066 | 0.056 | 0.066 | 0.087 | 0.087 | 0.076 | 0.087 | 0.036 |
| ss_cold, 0 V | 0.005 | 0.005 | 0.036 | 0.036 | 0.066 | 0.066 | 0.097 | 0.112 | 0.188 |
| ss_cold, +0.45 V | 0.102 | 0.112 | 0.142 | 0.148 | 0.163 | 0.204 | 0.234 | 0.229 | 0.341 |
| ff_hot, -0.45 V | 0.092 | 0.132 | 0.137 | 0.153 | 0.178 | 0.168 | 0.132 | 0.148 | 0.132 |
| ff_hot, 0 V | 0.051 | 0.041 | 0.061 | 0.061 | 0.081 | 0.071 | 0.092 | 0.076 | 0.061 |
| ff_hot, +0.45 V | 0.076 | 0.056 | 0.056 | 0.076 | 0.076 | 0.056 | 0.056 | 0.071 | 0.046 |

No start-up transient stands out of the window's own spread, even with no bit skipped,
because the sinc3 window weighs its first and last bits least.

### The CI run of ac1f2f4

A clean clone of commit ac1f2f4 with an empty HOME took 2385 s and 244.9 CPU-minutes
(user 14579 s, system 112 s) and ended in SIGNOFF PASS for olenta, ota1, sc1 and trim,
with all four planted faults of olenta caught in 180 s. By run folder:

| Bench | Runs | Minutes | Started, min into the check | Ended |
|---|---|---|---|---|
| offset | 33 | 66.8 | 0.3 | 34.4 |
| dc | 3 | 46.3 | 11.4 | 27.4 |
| model | 3 | 37.2 | 12.6 | 29.3 |
| trim_carry | 33 | 20.1 | 28.4 | 32.6 |
| startup | 3 | 20.0 | 10.5 | 17.7 |
| sine | 1 (two records) | 19.2 | 11.1 | 30.3 |
| flow | 1 | 12.2 | 24.3 | 36.5 |
| trim | 3 | 10.2 | 7.2 | 12.6 |
| mode_change | 1 | 8.4 | 26.5 | 34.9 |
| cal_bench | 1 | 6.6 | 17.7 | 24.3 |
| cmfb1 | 3 | 6.3 | 8.5 | 11.1 |
| cmfb2 | 3 | 5.3 | 9.2 | 11.9 |
| clkgen | 1 | 1.7 | 27.0 | 28.7 |
| dec_bench | 1 | 0.8 | 32.8 | 33.7 |
| every other bench | 27 | 9.3 | | |

The runs alone got cheaper, but the machine was oversubscribed: each corner's dc slot ran
its three inputs at once, the sine its two records, the flow two threads for the larger
digital top, and the drawn blocks' configurations ran beside with eight jobs each, up to
16 processes on 8 cores (load average 16.7). The whole modulator took 2.90 to 3.02 s of CPU
per cycle in the dc bench against 2.51 to 2.65 before, although that run's 100 ns cap took
10 % off a cycle alone, the offset deck 8.4 s per cycle in
the model bench against 6.1, and startup and trim_carry took 20 minutes each against 11.5
and 11.4. So the CPU time went up from 236.6 to 244.9 minutes and the wall time from 2343
to 2385 s. After this run the dc inputs go one after another in their slot and the drawn
configurations run on two cores each. That change was not measured in a whole CI run.

### What each change of this round costs

Estimates of CPU-minutes in one CI run, from the runs of this round alone or side by side,
times 1.85 for a run beside seven others, negative for a saving:

| Change | Runs in a CI run | CPU s a run, before and after | CPU-minutes |
|---|---|---|---|
| offset deck, recovery of 2 cycles | 39 (offset, dc, model) | 58 alone at tt for 18 cycles, and 14 of those cycles after | about -16 |
| trim deck, two steps a code and recovery of 2 | 6 (trim, model) | about 155 (288 in the CI run of 3e6370c over 1.85) and 92 (ff_hot, beside three others) | about -12 |
| clock bench at reltol 1e-4 and a 5 ns cap | 2 (with the fault run) | about 280 and 38 (side by side) | about -15 |
| sine in two half-period records | 1 | 292 and 328 cycles | about +2 |
| dc window 4 bits after reset | 3 | 372 and 324 cycles | about -6 |
| 20 ns cap on startup, power, cmfb1 and mode_change | 8 | about a quarter less | about -6 |
| decimator bench, its fault run and the larger flow | 3 | new, 36 s and 36 s; flow 628 s alone | about +5 |
| runs inside benches and configurations beside the check, and the 100 ns dc cap | | about a fifth more CPU for every run | about +50, the rest of the measured rise |
| dc inputs one after another, drawn configurations on two cores, dc cap back to 20 ns | | not measured | the cap adds about 4 back; the rest is expected to take back much of the line above |
