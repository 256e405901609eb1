# dc bench with a 100 ns step cap

We raised the dc bench's step cap from 20 ns to 100 ns after a check on 30 cycles of the
+0.45 V run at tt: x1 and x2 stayed within 0.12 mV of the 20 ns run at every sampling
instant until the first bit that differed, and the run took 10 % less CPU time. The CI run
of commit ac1f2f4 then read these DC errors, with the window 4 bits after reset:

| Input | tt | ss_cold | ff_hot |
|---|---|---|---|
| -0.45 V | 0.697 % FS | 0.112 % FS | 0.621 % FS |
| 0 V | 0.188 % FS | 0.056 % FS | 0.977 % FS |
| +0.45 V | 0.005 % FS | 0.198 % FS | 0.387 % FS |

The rows were met, but the bits of the 20 ns runs give at most 0.15 % FS from any window
start (doc/notes/ci-cpu-budget.md), so the cap moved the figures far beyond their spread.
The short check compared states only until the bits parted, and so could not show an
error that builds up over a hundred cycles. We did not trace the mechanism further. The
two runs differ only in the steps taken in the quiet part of each half cycle, so the error
comes from there and lands in every cycle.

Fix: the cap is 20 ns again. A cap on a bench that reads a density is judged on the
density over its whole window, never on the states of a few cycles.
