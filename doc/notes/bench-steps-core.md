# Transient steps of the core benches

Without a fourth argument, `tran TSTEP TSTOP` caps every step at TSTEP, so the benches that
ran `tran 2n` spent at least 500 points on every 1 us clock cycle, even in the quiet part
of each half cycle. The whole-modulator and integrator benches (sine, power, startup,
mode_change, cmfb1 and cmfb2) now run `tran TSTEP TSTOP 0 10n`. TSTEP still sets the step
after every source edge, so the clock edges are taken as finely as before, and the step
can grow to 10 ns between them. The edge benches (settling, clkgen, comparator and refsel)
keep their steps.

## How the cap was chosen

Each bench was run with its old cap (TSTEP) and with caps of 5, 10 and 20 ns, at tt and at
the other corners of its rows where the table below shows a figure. We take the
spread of a figure to be its change between the two caps finer than the chosen one (TSTEP
and 5 ns), and compare the change that a coarser cap brings with it.

Figures that rest on the bits have a wide spread. A bit decided while x2 is near zero flips
with any change in the numerics, and the bitstream differs from there on. Between the 2 ns
and 5 ns caps the sine bench's amplitude error went from 0.042 to 0.013 % FS, and the
start-up time at tt from 22.95 to 24.95 us (the time of the second bit change after
reset). The 10 ns cap moved the amplitude error by 0.021 from the 2 ns run, to
0.064 % FS. The 20 ns cap moved it by 0.063, to 0.105 % FS, twice the spread, so it was
not taken. It would have saved only about 10 % against 10 ns, because the step is limited
by the local truncation error for most of each cycle anyway.

Figures that rest on node voltages moved little. The CMFB recovery times did not move at
any corner, and the start-up common modes moved by at most 1.1 mV against the 10 mV band of
that measure. Power moved by 0.063 uW (0.03 %) and the cmfb1 step by 0.05 mV, twice their
change between the two finer caps, but not in order of the cap (the 20 ns cap read power
0.030 uW and the step 0.061 mV from the 2 ns run, and the 5 ns cap 0.032 uW and 0.027 mV).
We read that as the scatter that the changed bits and the sampled peak bring, not as an
error that grows with the step.

## Figures and CPU time

Before: `signoff sim signoff/olenta.toml BENCH --corner CORNER` on a clean export of commit
0d54f31, with the layouts of `make layout`. After: the same command at commit 948780e. The
5 ns and 20 ns columns come from copies of the decks of 0d54f31 that differ only in the
cap, run the same way through a scratch configuration that was not kept. CPU is user plus
system time of the whole command, in seconds, which includes about 8 s of extraction of
ota1, sc1 and trim (a settling run took 40.1 s through signoff and 31.8 s as ngspice
alone). The runs went one or two at a time on the 8-core machine while other jobs shared
it, and the same deck's CPU time varied by up to 18 % between runs.

| Bench | Figure | Corner | Old cap | CPU | 5 ns | CPU | 20 ns | CPU | 10 ns, after | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| sine | amplitude_error_pct | tt | 0.0424 | 670.7 | 0.0132 | 433.6 | 0.1053 | 326.3 | 0.0637 | 377.5 |
| power | power_mw | tt | 0.219655 | 70.6 | 0.219687 | 59.0 | 0.219685 | 35.0 | 0.219718 | 42.9 |
| power | refs_mw | tt | 0.001898 | | 0.001898 | | 0.001897 | | 0.001901 | |
| startup | settle_us | tt | 22.95 | 143.2 | 24.95 | 82.2 | 23.95 | 61.0 | 22.95 | 75.9 |
| startup | settle_us | ss_cold | 23.95 | 148.8 | | | 23.95 | 54.6 | 22.95 | 76.3 |
| startup | settle_us | ff_hot | 23.95 | 148.5 | | | 22.95 | 53.8 | 23.95 | 88.9 |
| startup | cm1_end, V | tt | 0.90488 | | 0.90416 | | 0.90482 | | 0.90457 | |
| startup | cm2_end, V | tt | 0.90195 | | 0.90140 | | 0.90186 | | 0.90158 | |
| cmfb1 | recovery_us | tt | 3.24 | 62.5 | 3.24 | 58.9 | 3.24 | 28.9 | 3.24 | 41.7 |
| cmfb1 | recovery_us | ss_cold | 2.74 | 61.7 | | | 2.74 | 30.2 | 2.74 | 38.0 |
| cmfb1 | recovery_us | ff_hot | 4.24 | 68.7 | | | 4.24 | 29.5 | 4.24 | 41.5 |
| cmfb1 | cm_step_mv | tt | 145.28 | | 145.25 | | 145.22 | | 145.33 | |
| cmfb2 | recovery_us | tt | 0.074 | 46.7 | 0.074 | 26.0 | | | 0.074 | 26.8 |
| cmfb2 | recovery_us | ss_cold | 0.074 | 46.0 | 0.074 | 27.0 | | | 0.074 | 29.4 |
| cmfb2 | recovery_us | ff_hot | 0.078 | 43.3 | 0.078 | 27.0 | | | 0.078 | 26.2 |

The old cap is 2 ns everywhere except in cmfb2, which keeps TSTEP = 1 ns for its 1 ns
linearized record and had a 1 ns cap. Start-up at ss_cold and ff_hot moved by one cycle
with the 10 ns cap, in opposite directions, within the two cycles between the finer caps
at tt. The start-up common modes at the other corners moved by at most 1.1 mV against the
10 mV band of the measure.

The sine bench at tt sets the critical path of CI, and it now takes 377 s of CPU against
671 s. Over every run of the benches above and the unchanged ones below, one run a corner,
CPU went from 1668 s to 1100 s, and the new mode_change bench adds 163 s.

## Edge benches

| Bench | Corner | Step | CPU before | CPU after | Change |
|---|---|---|---|---|---|
| settling | ss_cold | 0.5 ns cap | 40.1 | 40.1 | none |
| comparator | tt, ss_cold, ff_hot | 0.5 ns cap | 4.6, 4.3, 4.6 | same | none |
| refsel | tt, ss_cold, ff_hot | 0.5 ns cap | 9.8, 9.3, 10.3 | same | none |
| clkgen | ff_hot | 0.2 ns cap | 74.6 | 151.9 | 3 us longer, for the calibration short |

The clkgen bench now also times the Cs1 bottom plates with CAL_SHORT high, where ENC and
ENCB drive the VCM gates, so its record grew from 4.2 to 7.2 us. A coarser cap does not
pay for it. Copies of the deck of 848f3a1 at ff_hot with caps of 0.1, 0.2, 0.5 and 1 ns
gave t_d of 6.301, 6.298, 6.225 and 5.785 ns and t_no of 7.017, 7.016, 7.034 and
7.273 ns, in 242.0, 129.1, 78.2 and 42.8 s. The 0.5 ns cap moves t_d by 0.07 ns against
0.003 ns between the two finer caps, so 0.2 ns stays.

| Figure at ff_hot | Normal mode | Calibration short |
|---|---|---|
| t_d, first integrator, P1 to P2 | 8.459 | 8.477 |
| t_d, second integrator, P1 to P2 | 6.490 | 6.568 |
| t_d, first integrator, P2 to P1 | 6.884 | 6.920 |
| t_d, second integrator, P2 to P1 | 6.298 | 6.310 |
| t_no, first integrator, P1 to P2 | 7.027 | 7.016 |
| t_no, second integrator, P1 to P2 | 7.611 | 7.635 |
| t_no, first integrator, P2 to P1 | 8.807 | 8.127 |
| t_no, second integrator, P2 to P1 | 8.294 | 8.284 |

These are ns, from the after run at 948780e. The rows take t_d = 6.298 ns and
t_no = 7.016 ns, the latter from the calibration short. With
tests/faults/clkgen_load_on_phase.patch applied to a copy of 848f3a1, the same command
gave t_no = -0.907 ns in normal mode and -0.898 ns under the short, so clk_t_no still
fails under that fault.

## Mode change

benches/mode_change.sp converts +0.45 V on the whole core at tt, holds CAL_SHORT high from
8 to 28 us and reads the density over a 100-cycle sinc3 window that opens two cycles after
CAL_SHORT falls. At 948780e (`signoff sim signoff/olenta.toml mode_change --corner tt`)
the density is 0.50097 and the error 0.097 % FS, in 162.7 s. A copy with a 5 ns cap read
0.50265 (0.265 % FS) in 191.4 s, which shows how far this reading scatters with the bits.
The window alone leaves up to 0.12 % FS of quantization error at this length (the ideal
loop of olenta/loop.py with random start states and offsets), and the core's own offset
and gain add to it.

A scratch copy of the deck that also wrote O1 and O2 gave the same bits. At the sampling
instants x1 stayed within -0.089 to +0.092 V and x2 within -0.131 to +0.022 V under the
short, inside the -0.173 to +0.297 V and -0.154 to +0.239 V that they took at +0.45 V
afterwards. Windows that open zero, one and two cycles after the fall read 0.087, 0.097
and 0.097 % FS, so the choice of two cycles does not set the figure.
