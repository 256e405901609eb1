# Olenta

Olenta is a second-order, 1-bit, fully differential switched-capacitor delta-sigma
modulator IP in SKY130, with start-up offset calibration. It digitises the slow monitor
channels of an optical transceiver's diagnostic block, such as laser bias and received
photodiode power. It runs from a 1 MHz clock with a 0.9 V differential reference, so
full scale is ±0.9 V, and its 1 kHz band gives an oversampling ratio of 500. It works
from 1.62 to 1.98 V and from -40 to 85 C.

The first integrator carries the technique. A telescopic cascode OTA with an lvt input
pair and switched-capacitor CMFB works with correlated double sampling. Its level-shift
capacitors (C_DS and C_A) float, so the OTA input sits near 0.75 V while its output
sits at mid-rail, and its offset and flicker noise are cancelled. The sampling network
uses lvt NMOS and PMOS transmission gates with bottom-plate sampling on delayed falling
edges. A 6-bit capacitive trim array behind a bridge capacitor injects charge at the
first summing node.

## Block diagram

```
            CAL_SHORT   TRIM[5:0]
                |           |
 INP ---+   +---v-----------v----+      +-----------+      +------------+
        +-->| int1               |  O1  | int2      |  O2  | comparator |  Y, YB
 INM ---+   | sc1 + ota1 + trim  |----->| sc2 + ota2|----->| StrongARM  |-----+
            | CDS, C_DS, C_A     |      | Cs2, Cd2  |      | + SR latch |     |
            +--------^-----------+      +-----^-----+      +-----^------+     |
                     |  SP1*, SN1*            | SPD2*, SND2*      | CMPCLK     |
                     +-------------+----------+                   |            |
                                   |                              |            |
                              +----+----+                   +-----+-----+      |
                              | refsel  |<------------------+-----------+------+
                              | latch YL|---> BS            | clkgen    |<--- CLK, RST_N
                              +---------+   P1 P1D P2 P2D   +-----------+
                                            and complements
  bias: IBIAS mirror, cascode gates, VCMI replica, decoupling of VCMI, VREFP and VREFN
```

The blocks, their ports and the clock phases are in doc/blocks.md.

## Results

All figures come from one run of the test command, `make test` in a clean clone of
commit bdfacb9 on 2026-12-23 (`signoff run signoff/olenta.toml`, report in
build/signoff/olenta/report.json). They are schematic figures: transistors with junction
areas and estimated wire loads, corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C,
high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). Noise is an estimate from
.noise, because ngspice has no periodic noise analysis.

| Row | Limit | Worst figure | Range over the runs | Bench |
|---|---|---|---|---|
| In-band input noise, 10 Hz to 1 kHz | at most 15 uV rms | 11.06 uV rms (ff_hot) | 9.96 to 11.06 | noise |
| First-integrator settling to 0.05 % | at most 350 ns | 157 ns (ss_cold) | ss_cold only | settling |
| OTA1 phase margin, worse of P1 and P2 | at least 55 deg | 82.5 deg (ss_cold) | 82.5 to 97.8 | ota1_loop |
| OTA2 phase margin, worse of P1 and P2 | at least 55 deg | 84.5 deg (ff_hot) | 84.5 to 86.7 | ota2_loop |
| Input offset before trim, 30 mismatch samples | within ±12 mV | 0.66 mV (tt, sample 21) | -0.07 to 0.66 | offset |
| Trim range, smaller end | at least 12 mV | 14.45 mV (ff_hot) | 14.45 to 15.43 | trim |
| Power at 1.8 V, 27 C | at most 0.72 mW | 0.216 mW (tt) | tt only | power |
| OTA1 CMFB recovery | at most 10 us | 4.74 us (ff_hot) | 2.74 to 4.74 | cmfb1 |
| OTA2 CMFB recovery | at most 10 us | 0.078 us (ff_hot) | 0.074 to 0.078 | cmfb2 |
| Start-up from a supply ramp | at most 50 us | 24.95 us (ff_hot) | 22.95 to 24.95 | startup |
| Slow sine amplitude error, whole modulator | at most 1 % FS | 0.037 % FS (tt) | tt only | sine |
| DC error at 0 and ±0.45 V, whole modulator | at most 1 % FS | 0.112 % FS (tt) | 0 to 0.112, 9 runs | dc |
| Input switch R_on C, 0.45 to 1.35 V (project row) | at most 30 ns | 23.2 ns (ss_cold) | ss_cold only | ron |
| Delay t_d (project row) | at least 3 ns | 4.43 ns (ff_hot) | ff_hot only | clkgen |
| Non-overlap t_no (project row) | at least 5 ns | 6.13 ns (ff_hot) | ff_hot only | clkgen |
| Comparator decision at 1 mV (project row) | at most 10 ns | 2.45 ns (ss_cold) | 0.90 to 2.45 | comparator |
| Overlap of VREFP and VREFN selects (project row) | 0 ns | 0 ns | 0 at every corner | refsel |
| Trim step from code 32 to 33, signed (project row) | at least 0.1 mV | 0.489 mV (tt) | 0.489 to 0.518 | trim |

Not yet met, because the parts are not built: the model's agreement with the transistors
on DC density, SNDR in the model, residual offset after calibration, and the calibration
logic's bench, reset test and flow rows. They are listed with their reasons in
signoff/pending, with the planted faults and the layouts of ota1, sc1 and trim.

The on-resistance of the input switch across the input range at ss_cold is plotted in
doc/plots/ron_ss_cold.png, made by doc/plots/ron_plot.py from the ron bench (`make plots`).

## Tools

The project needs ngspice 45 and Python 3 with numpy and pytest, and the sign-off
command `signoff`, which is installed on the development machines. Sign-off is
`signoff run signoff/olenta.toml`, and only a last line of SIGNOFF PASS is signed off.
Until the whole specification is built the run ends in SIGNOFF OPEN, and every item
that is not met yet is listed with its reason in signoff/pending.

## Commands

On a fresh machine two commands do all the set-up:

| Command | What it does |
|---|---|
| `make demo` | installs the Python packages and runs the whole modulator converting a -6 dBFS sine at typical, printing its amplitude error |
| `make test` | installs the Python packages, runs the unit tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |

`make plots` remakes the datasheet plots in doc/plots/ (it needs matplotlib).

## Simulation time

Seconds per clock cycle of the whole modulator (olenta_core, 300 MOSFETs, 78 of them in the 20
kit cells), measured on the 8-core development machine:

| Run | tt | ss_cold |
|---|---|---|
| 30 cycles, one ngspice run, machine otherwise idle | 1.33 s | 1.33 s |
| dc bench inside the sign-off run above, 3 runs at once with the other benches | 2.89 s | 2.87 s |

The whole CI run (.ci/run on a clean clone of commit bdfacb9, empty HOME) took 894 s,
of which the sign-off's bench runs took 891 s. The longest single bench is sine at tt
(304 cycles, about 9 minutes alone), which sets the critical path.
