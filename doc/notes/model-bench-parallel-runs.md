# Block runs of the model started together

To shorten the planted-fault phase of CI, the model bench was changed to start its eleven
block runs (four decks and seven trim codes, one ngspice thread each) at once. Alone at tt
the bench then took 67 s instead of 2 min 40 s. In the CI run of commit 2d35a8b, though,
the spec check took 1677 s against 1320 s for commit 5285975, and the whole `make test`
went over 30 minutes.

Cause: the sign-off run already keeps every core busy, and its longest bench (sine at tt,
304 cycles of the whole modulator) sets the wall time. The model bench runs at three
corners, and the dc bench calls the same block runs at three corners, so up to 66 more
ngspice processes competed with the sine run for eight cores.

Fix: the block runs go one at a time again, and the dc bench leaves out the six trim
codes, whose bit weights never act at the mid code that it runs. That takes about 48 us of
first-integrator simulation off each corner of the dc bench.
