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

Left at the time, and mended since (next section): the trim bench still printed its shifts
from the early window. Its rows are differences between codes and held, but its absolute
readings of mismatch samples were not offsets. The offset bench read cycles 5 to 11 after
a three-cycle reset, which overlaps the end of the recovery. For sample 19 it read 1.46 mV
against 1.3 mV settled, far inside the 12 mV limit.

## Windows after the recovery

Since commit ec3a2ec the offset and trim benches each read one transient, after a recovery
whose length is the deck parameter `recovery`, now 24 cycles after a three-cycle reset.
The model takes its offsets and bit weights from these same decks, so
benches/model_trim.sp is gone.

The length comes from scratch runs at commit 0d54f31 of copies of the offset deck that
printed x1 at every P2 end (`signoff sim signoff/olenta.toml BENCH --corner CORNER
--samples 0`, nominal draw, 2 ns step cap, default tolerances). In normal mode with x1
centred, the reading at tt was 1.19 mV at cycle 13, 1.12 at cycle 20, 1.10 at cycle 28
and 1.093 from cycle 40 on, and at ss_cold 1.006, 0.929, 0.912 and 0.906 mV. The O1
common mode had settled to within 0.2 mV by cycle 20, so the drift is slower than the
common-mode recovery, with a time constant of about 7 cycles. It is there in calibration
mode too.

| Recovery, cycles | Corner | Calibration mode at +0.45 V, mV | At -0.45 V, mV | Difference, mV |
|---|---|---|---|---|
| 12 | tt | 0.056 | 0.038 | 0.018 |
| 12 | ss_cold | 0.127 | 0.103 | 0.025 |
| 12 | ff_hot | 0.061 | 0.025 | 0.036 |
| 24 | tt | 0.035 | 0.032 | 0.003 |

The input is isolated far better than that (see below), so with 12 cycles the difference
is almost all drift, against a 0.05 mV row. In the trim bench the codes are read one after
another, and with 12 cycles the drift took about 10 % off the step from 32 to 33 at tt.

Two more effects showed up in the long runs:

- Y alternates from the first cycle after reset, so x1 alternated between 0 and -0.18 V.
  Through OTA1's finite gain that added about 0.1 mV to every reading (1.209 against
  1.093 mV at tt after 30 cycles), and int2 integrated the -90 mV mean into its rail near
  cycle 45 at tt, upsetting the readings by up to 0.13 mV on the way. Both benches now
  integrate +0.45 V in the first cycle after reset, which centres x1.
- An input change upsets the one step that holds it, and a change of CAL_SHORT upsets that
  step and the next. The benches skip one more step after each for margin.

With the default tolerances the readings moved by up to 0.4 mV with the step cap, so both
decks now run with reltol 1e-4 (doc/notes/bench-steps-offset-trim-dc-model.md).

Once the reset holds O1 and the CMFB line at their levels, `recovery` can be cut. A
shorter recovery should be checked against 24 cycles on the difference row, which is the
most sensitive to the drift.
