# Offset read too early after reset

In the CI run of db7d8d8 the dc bench at ff_hot read a density of -0.0007 at zero input
(-0.6 mV), while the model, whose offset came from benches/model_trim.sp, read +0.0039
(+3.4 mV). The agreement row was met (0.46 % FS against 1 %), but the model's offset was
4 mV off. The trim bench's mismatch samples showed the same effect much larger: sample 19
read -14.4 mV at code 32, against 1.46 mV from the offset bench at the same seed.

Cause: after RST_N rises the first integrator needs about a dozen cycles to recover, and
any asymmetry turns that recovery into a drift of x1 that reads as an input. A scratch run
of sample 19 (its CI deck with the sign-off start-up file, 18 cycles after a two-cycle
reset) read -169, -36, -7, +7, +10, +7, +4.5, +2.7 and +2.0 mV for the steps ending at
cycles 3 to 11, and then 1.3 to 1.4 mV from cycle 13 on. The model and trim runs took
their offset from the steps ending at cycles 4 to 7.

Fix: benches/model_trim.sp reads the offset from code 32 over cycles 16 to 18, and keeps
the early window only for the bit weights, which are differences between runs with the
same recovery. The run costs 10 us more.

Not mended: the trim bench still prints its shifts from the early window. Its rows are
differences between codes and hold, but its absolute readings of mismatch samples are not
offsets. The offset bench reads cycles 5 to 11 after a three-cycle reset, which overlaps
the end of the recovery. For sample 19 it read 1.46 mV against 1.3 mV settled, far inside
the 12 mV limit, and a longer window would cost about 8 us on each of the 30 samples in CI.
