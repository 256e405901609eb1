# Steps and tolerances of the offset, trim, dc and model benches

The offset and trim decks now run with `.options reltol=1e-4` and `tran 2n T 0 20n`, and
the dc bench's whole-modulator deck with `tran 2n T 0 20n` at the default tolerances. The
model bench runs the offset and trim decks as they are. This note gives the runs behind
those choices and every figure before and after.

Unless a row says otherwise, a run is `signoff sim signoff/olenta.toml BENCH --corner
CORNER --samples 0 -j 1` on the nominal draw, and its CPU time is the user time of that
command, which includes a few seconds of netlist set-up. "Before" is commit 0d54f31, whose
benches are those of 705fb31 apart from the bench sources. "After" is commit ec3a2ec, and
a17bdbc for the model bench (a fix to the DC sweep deck's check flag).

## Offset and trim decks

A reading divides the mean of the x1 steps by the mean of their magnitudes, so a 0.01 mV
reading needs the steps to about 2 uV, or 1e-5 of the 0.18 V step. At the default
tolerance (reltol 1e-3) the readings depend on the step cap by tens of microvolts, so
the cap was chosen together with the tolerance. The offset deck at tt, with copies that
differed only in those two settings (commit ec3a2ec's deck in the working tree):

| Step cap | reltol | CPU s | offset_mv | cal_offset_mv | mode_gap_mv | isolation_mv |
|---|---|---|---|---|---|---|
| 2 ns | 1e-3 | 140 | 1.1023 | 0.0332 | 1.0691 | 0.0028 |
| 5 ns | 1e-3 | 78 | 1.1351 | 0.0265 | 1.1086 | 0.0236 |
| 10 ns | 1e-3 | 59 | 1.1292 | 0.0377 | 1.0915 | 0.0014 |
| 20 ns | 1e-3 | 51 | 1.1238 | 0.0229 | 1.1009 | 0.0103 |
| 20 ns, a time point at every reading | 1e-3 | 57 | 1.1370 | 0.0198 | 1.1172 | 0.0112 |
| 2 ns | 1e-4 | 184 | 1.0911 | 0.0399 | 1.0512 | 0.0009 |
| 20 ns (chosen) | 1e-4 | 121 | 1.0893 | 0.0439 | 1.0454 | 0.0049 |
| 100 ns | 1e-4 | 120 | 1.0813 | 0.0445 | 1.0368 | 0.0002 |

At ss_cold, 20 ns at the default tolerance read cal_offset_mv -0.0138 and isolation_mv
0.0453, against 0.1021 and 0.0019 at 1e-4. Two other settings at ss_cold, both with a
20 ns cap, came close to 1e-4: trtol 1 (0.9058, 0.0992, 0.8066, 0.0031 in the order of
the table, 146 s) and reltol 3e-4 (0.9097, 0.1004, 0.8093, 0.0073, 117 s).

The trim deck at tt:

| Step cap | reltol | CPU s | step_mv | step_15_mv | step_31_mv | step_47_mv | range_mv |
|---|---|---|---|---|---|---|---|
| 2 ns | 1e-3 | 171 | 0.4452 | 0.4504 | 0.4422 | 0.4565 | 13.879 |
| 20 ns | 1e-3 | 85 | 0.4112 | 0.4647 | 0.4810 | 0.4208 | 13.864 |
| 2 ns | 1e-4 | 271 | 0.4487 | 0.4594 | 0.4327 | 0.4576 | 13.878 |
| 20 ns (chosen) | 1e-4 | 206 | 0.4499 | 0.4415 | 0.4269 | 0.4492 | 13.882 |

At ss_cold, 20 ns at the default tolerance read code 32 0.21 mV low, which made step_mv
0.9274 and step_31_mv 0.2195.

We take the spread of a reading as the scatter among the runs at reltol 1e-4 and the two
near settings: about 0.01 mV for an offset, 0.015 mV for the mode gap, 0.005 mV for the
isolation and 0.02 mV for a trim step. The chosen setting is the cheapest one that was run
at both tt and ss_cold and stays inside that spread. Reltol 3e-4 with a 20 ns cap took
20 % less at ss_cold, at the edge of the spread on the isolation, and was not run at tt.
The 2 ns cap at the default tolerance took about as long as the chosen setting, so on
these decks the step cap buys accuracy rather than time. At the default tolerance a 20 ns
cap would have halved their CPU time and moved a reading by up to 0.21 mV and a trim step
by up to 0.46 mV.

## Offset bench, before and after

Before, the deck read cycles 5 to 11 after reset with x1 alternating between 0 and
-0.18 V, in normal mode only, in 12 us. After, it reads after the 24-cycle recovery with x1
centred, in both modes, in 50 us (doc/notes/reset-recovery-offset.md). The normal-mode
reading moved by 0.25, 0.29 and 0.02 mV at tt, ss_cold and ff_hot. That is the recovery
drift and the x1 centring, each about 0.1 mV at tt, and not the step: at the old 2 ns cap
and default tolerance the new deck reads 1.1023 mV at tt.

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| offset_mv | 1.3368 | 1.0893 | 1.1973 | 0.9117 | 1.2943 | 1.2762 |
| a1 | 0.200479 | 0.200504 | 0.200404 | 0.200340 | 0.200501 | 0.200596 |
| cal_pos_mv | | 0.0463 | | 0.1031 | | 0.0175 |
| cal_neg_mv | | 0.0415 | | 0.1012 | | 0.0141 |
| cal_offset_mv | | 0.0439 | | 0.1021 | | 0.0158 |
| mode_gap_mv (row: at most 0.1) | | 1.0454 | | 0.8095 | | 1.2604 |
| isolation_mv (row: at most 0.05) | | 0.0049 | | 0.0019 | | 0.0034 |
| CPU s | 29 | 121 | 28 | 152 | 30 | 130 |

The mode gap misses its row at every corner. It comes with the drawn sc1, whose layout is
to be mended.

Mismatch samples 1 to 3 at tt (`--samples 3`):

| Sample | offset_mv before | offset_mv after | cal_offset_mv | mode_gap_mv | isolation_mv |
|---|---|---|---|---|---|
| 1 | 1.3715 | 1.0336 | -0.0011 | 1.0347 | 0.0029 |
| 2 | 1.2932 | 1.0720 | 0.0237 | 1.0483 | 0.0019 |
| 3 | 1.3418 | 1.0730 | 0.0136 | 1.0593 | 0.0113 |

Before, the three samples took 81 s together; after, the nominal run and the three samples
took 524 s.

## Trim bench, before and after

Before, each of nine codes ran from its own reset and was read in cycles 4 to 7, 8 us a
code. After, twelve codes run in one transient after the recovery, 4 cycles each, and the
deck also gives the model its bit weights, so the model's own seven-code deck is gone.

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| step_mv | 0.4316 | 0.4499 | 0.4764 | 0.4702 | 0.4375 | 0.4282 |
| step_15_mv | 0.4650 | 0.4415 | 0.4699 | 0.4698 | 0.4297 | 0.4259 |
| step_31_mv | 0.4441 | 0.4269 | 0.4656 | 0.4604 | 0.4212 | 0.3976 |
| step_47_mv | 0.4476 | 0.4492 | 0.4581 | 0.4709 | 0.4248 | 0.4288 |
| step_min_mv | 0.4316 | 0.4269 | 0.4581 | 0.4604 | 0.4212 | 0.3976 |
| step_max_mv | 0.4650 | 0.4499 | 0.4764 | 0.4709 | 0.4375 | 0.4288 |
| shift_low_mv | -14.370 | -14.316 | -15.002 | -15.004 | -14.045 | -13.631 |
| shift_high_mv | 13.921 | 13.882 | 14.534 | 14.538 | 13.601 | 13.216 |
| range_mv (row: at least 12) | 13.921 | 13.882 | 14.534 | 14.538 | 13.601 | 13.216 |
| CPU s | 122 | 244 | 126 | 208 | 141 | 179 |

The steps moved by up to 0.024 mV, about the spread of a step. The ends moved by 0.05 mV
at tt and by 0.4 mV at ff_hot, far more than the spread, and the cause is the window, not
the step. A scratch deck that ran codes 32, 0 and 63 each from its own reset, x1 centred,
at the chosen settings, read the ends at ff_hot as -13.938 and 13.513 mV in cycles 4 to 7,
as the old deck did, and as -13.518 and 13.114 mV in cycles 27 to 30: the early window
reads the trim about 3 % high at ff_hot. The new deck reads each code in the 4 cycles
right after it is set, and reads the ends 0.1 mV above the late windows of that scratch
deck, so a settled range at ff_hot is about 13.1 mV, against the 12 mV row. (The scratch
deck ran with `signoff sim` of a scratch configuration in the working tree of commit
a17bdbc and is not kept.)

Mismatch samples 1 to 3 at tt:

| Sample | step_min_mv before | after | step_max_mv before | after | range_mv before | after |
|---|---|---|---|---|---|---|
| 1 | 0.3628 | 0.4244 | 0.4498 | 0.4588 | 13.875 | 13.883 |
| 2 | 0.4371 | 0.4272 | 0.4588 | 0.4492 | 13.917 | 13.877 |
| 3 | 0.4361 | 0.4232 | 0.4491 | 0.4609 | 13.970 | 13.882 |

Sample 1's smallest step before (0.3628 mV, from 32 to 33) was an early-window reading;
after the recovery it reads 0.4484 mV. The nominal run and the three samples took 545 s
before and 753 s after.

## dc bench

The whole-modulator deck went from `tran 2n T` to `tran 2n T 0 20n`, and at the same
commit the bench began to run with the sign-off start-up file (ngbehavior=hsa among its
settings, doc/notes/model-bench-signoff-settings.md). Its model part now takes a1 and the
offset from the offset deck. Before, the three transients ran one at a time here with the
bench otherwise unchanged; after, one at a time through `RUNS_AT_ONCE = 1` in a scratch
configuration. CPU time is that of the whole bench.

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| density_minus_half | -0.498779 | -0.499491 | -0.498830 | -0.497659 | -0.498575 | -0.498728 |
| density_zero | 0.001425 | 0.001221 | 0.001221 | -0.000814 | 0.001832 | 0.001272 |
| density_plus_half | 0.503002 | 0.499695 | 0.501170 | 0.498219 | 0.500000 | 0.501883 |
| error_pct, largest (row: at most 1) | 0.300 | 0.122 | 0.122 | 0.234 | 0.183 | 0.188 |
| model_density_minus_half | -0.498779 | -0.499084 | -0.499033 | -0.498524 | -0.498575 | -0.498881 |
| model_density_zero | 0.001730 | 0.001221 | 0.000814 | 0.001119 | 0.001527 | 0.001527 |
| model_density_plus_half | 0.501323 | 0.501069 | 0.500763 | 0.500763 | 0.501781 | 0.501679 |
| model_gap_pct, largest (row: at most 1) | 0.168 | 0.137 | 0.041 | 0.254 | 0.178 | 0.025 |
| whole-modulator runs, CPU s | 911 | 478 | 899 | 499 | 942 | 458 |
| whole bench, CPU s | 958 | 632 | 942 | 644 | 1001 | 585 |

The three runs of 145 cycles took 2.1 CPU seconds a cycle before and 1.1 after. Before,
the whole-modulator time is the bench's own wall-clock figure, the runs having gone one at
a time.

Two changes act at once here, so a third run at tt separated them: the new bench with the
old 2 ns cap, through a scratch configuration (`signoff sim` at commit ed6aea4; its three
runs took 1125 CPU seconds, 2.6 s a cycle).

| Input | Before (2 ns, own start-up file) | 2 ns, sign-off start-up file | After (20 ns, sign-off start-up file) |
|---|---|---|---|
| minus_half | -0.498779 | -0.498524, bits differ from bit 0 | -0.499491, bits differ from bit 52 |
| zero | 0.001425 | 0.002799, bits differ from bit 0 | 0.001221, bits differ from bit 64 |
| plus_half | 0.503002 | 0.501934, bits differ from bit 12 | 0.499695, bits differ from bit 4 |

Each column is compared with the one to its left. The start-up file changes the bits from
the first cycle, as the start state differs, and the 20 ns cap changes them later on. The
loop reorders its bits after any small disturbance, and a 100-cycle sinc3 window then
reads a different density: 0.14 % FS at most for the start-up file, 0.22 % FS for the
step cap, and 0.33 % FS for both together over the three corners. We take about 0.3 % FS
as the spread of these densities, against the 1 % FS rows, and the step cap moved them
within it. The 20 ns cap makes the whole-modulator runs 2.3 times faster at the same
start-up file.

## Model bench

| Figure | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| sndr_db (row: at least 80) | 93.14 | 93.18 | 93.87 | 93.78 | 92.31 | 92.25 |
| residual_mv (row: at most 0.5) | 0.2791 | 1.2935 | 0.2612 | 1.0689 | 0.2668 | 1.5278 |
| offset_mv | 1.2510 | 1.0893 | 1.0227 | 0.9116 | 1.4432 | 1.2762 |
| cal_offset_mv | | 0.0439 | | 0.1021 | | 0.0158 |
| mode_gap_mv | | 1.0454 | | 0.8095 | | 1.2604 |
| lsb_mv | 0.4497 | 0.4499 | 0.4694 | 0.4702 | 0.4393 | 0.4282 |
| noise_uv | 7.328 | 7.328 | 6.745 | 6.744 | 8.039 | 8.039 |
| offsets searched | 428 | 428 | 410 | 410 | 438 | 448 |
| failed bias checks | 0 | 0 | 2 (ota2_loop) | 0 | 0 | 0 |
| block runs, wall s | 134.5 | 341.9 | 139.8 | 353.1 | 150.2 | 317.9 |
| whole bench, CPU s | 166 | 390 | 174 | 391 | 182 | 357 |

The residual now carries the mode gap: the search trims the calibration-mode offset, and
the normal-mode offset keeps the gap, so residual_mv misses its 0.5 mV row at every corner
until sc1 is mended. SNDR moved by 0.09 dB or less, and the ss_cold run now has OTA2 at
its signed-off bias. The block runs take 5 to 6 minutes a corner, against 2.3 minutes
before, because the offset and trim decks are longer and run at the tighter tolerance. A
shorter `recovery`, once the reset holds O1 and the CMFB line, is the way to cut them.

A failed bias check now stops the bench at the block run that failed, and the short runs
go first. With the planted fault bias_cascode_diode_short applied to a copy of commit
ed6aea4, `signoff sim signoff/olenta.toml model --corner tt` stopped at the bias check of
ota1_loop (the input pair has less than 0.1 V across it) after 10 CPU seconds, and the
sndr row was not measured.

## Recovery after the mended reset

Once reset held O1 and the CMFB lines at their working levels, both decks were cut from 24
to 6 cycles of recovery (commit a4af013). The change was checked on the merged tree of
commit 1006b4b with `signoff sim ... --samples 0`, once with each recovery:

| Figure | Corner | 24 cycles | 6 cycles |
|---|---|---|---|
| offset_mv | tt | 0.2135 | 0.2205 |
| cal_offset_mv | tt | 0.2230 | 0.2260 |
| mode_gap_mv | tt | 0.0096 | 0.0055 |
| isolation_mv | tt | 0.0026 | 0.0014 |
| step_mv | ss_cold | 0.4675 | 0.4672 |
| step_15_mv | ss_cold | 0.4714 | 0.4728 |
| step_31_mv | ss_cold | 0.4667 | 0.4636 |
| step_47_mv | ss_cold | 0.4737 | 0.4764 |
| range_mv | ss_cold | 14.549 | 14.551 |

Every figure moved by less than its spread above. The decks also stop at their last window
(commit 12eb3dc), so an offset run is 32 cycles and a trim run 57. In the CI run of commit
fbe6d6a the 33 offset runs took 44 CPU minutes and the 33 trim runs 84. The model bench
took 324 s alone at ss_cold at commit 12eb3dc, of which 286 s were block runs (README,
"Model").
The bias fault now ends the model bench with bias_checks_failed = 1 and no other figure,
which its model_bias row catches.
