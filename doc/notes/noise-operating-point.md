# Noise bench operating point at ss_cold

The first full sign-off run noted that the noise bench's P1 operating point converged
only through ngspice's transient fallback at ss_cold, and G1 came out 0.37 V below VCMI
while the bench still printed its figure.

Cause: the P1 configuration had the input switches off (P1D low), so the Cs1 bottom
plates floated, and the bench checked only the O1 common mode in P1.

Fix: P1D is high in P1, as in the circuit, and both configurations now check G1 against
VCMI, the O1 common mode against VCM and the current in the G1 DC paths. The operating
points converge directly at tt, ss_cold and ff_hot.
