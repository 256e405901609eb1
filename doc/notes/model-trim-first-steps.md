# Trim weights for the model

The first cut of the model's trim run sampled x1 at three P2 ends right after reset (3.99,
4.99 and 5.99 us) and read the step from code 32 to 33 as 0.452 mV at tt, while the trim
bench reads 0.43 mV from the same circuit (scratch runs of `signoff sim signoff/olenta.toml
model --corner tt` and `trim --corner tt` at commit 58f1ff2).

Cause: the first two steps after reset are not yet at their final size. A scratch run of
codes 32 and 33 over ten cycles showed the difference between the two codes growing by
0.090 mV a cycle over the first two steps and by 0.087 mV a cycle over the next four, so
an early window reads every bit weight about 5 % high and the model's residual low.

Fix: benches/model_trim.sp takes the same five samples as the trim bench (3.99 to 7.99 us,
four steps), so the model and the trim rows read one step size. The run costs 8 us a code
instead of 6, and the model bench still takes about 2.5 minutes a corner on one core.
