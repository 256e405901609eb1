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

Figures from the schematic (transistors with junction areas and estimated wire loads).
The run that made each figure is named in its row.

RESULTS_TABLE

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

TIMING_TABLE
