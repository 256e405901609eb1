# Second integrator reset and CMFB charge

At ss_cold reset left 75 mV on x2, because the P1 charge fought the small reset switches.
They were widened, and two reset cycles now bring x2 below 1 uV at every corner. These
figures come from scratch transients of int2 alone, which were not kept and which no
project command reproduces.

Switch charge at the CMFB line shifted the OTA2 output common mode by 13 mV in P1.
Minimum-width lvt switches there halved it (the same kind of scratch transient, at tt). At the default tolerance the output common
mode of the cmfb2 transient wandered by about 1 mV per cycle at ff_hot, so that bench
runs with reltol = 1e-4.
