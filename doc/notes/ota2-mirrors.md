# OTA2 bias mirrors and CMFB level

The first ota2 mirrors were built from single devices of different widths and were off
by 30 to 50 % in a scratch operating point that was not kept, so at ss_cold the output
branch was nearly starved. Every NMOS mirror is
now made of 1 um fingers and every PMOS mirror of 2 um fingers.

Channel-length modulation between the IB2 diode (0.7 V across it) and the output sinks
(0.23 V) then put the output common mode 15 to 25 mV off VCM. Cascoding the diode and
both reference legs at the branch densities brought it to 0 to 3 mV, as the bias check of
`signoff sim signoff/olenta.toml ota2_loop --corner tt,ss_cold,ff_hot` prints (O2 CM -
VCM in both configurations).

Biasing the NMOS cascode leg from the PMOS gate line allowed a state with no current,
which the operating point found at ss_cold. That leg now copies the cascode diode and
needs only IB2.
