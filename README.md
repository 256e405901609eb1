# Olenta

Olenta is a second-order, 1-bit, fully differential switched-capacitor delta-sigma
modulator IP in SKY130, with start-up offset calibration. It digitises the slow monitor
channels of an optical transceiver's diagnostic block, such as laser bias and received
photodiode power. It runs from a 1 MHz clock with a 0.9 V differential reference, so
full scale is ±0.9 V, and its 1 kHz band gives an oversampling ratio of 500. It works
from 1.62 to 1.98 V and from -40 to 85 C.

The first integrator carries the technique. A telescopic cascode OTA with an lvt input
pair and switched-capacitor CMFB works with correlated double sampling. Its level-shift
capacitors (C_DS and C_A) float, so the OTA input sits between 0.6 and 0.8 V while its output
sits at mid-rail, and its offset and flicker noise are cancelled. The sampling network
uses lvt NMOS and PMOS transmission gates with bottom-plate sampling on delayed falling
edges. A 6-bit capacitive trim array behind a bridge capacitor injects charge at the
first summing node. The IP is olenta_core, the modulator on transistors, with
olenta_cal, the calibration logic in SystemVerilog, which shorts the input at start-up,
counts the bitstream and sets the trim word by a binary search, and olenta_dec, a sinc3
decimator that turns the bitstream into words (doc/decimator.md). The datasheet is
doc/datasheet.md.

## Block diagram

```
   VDD   VSS   IBIAS   VCM   VREFP   VREFN
    |     |      |      |      |       |
 +--v-----v------v------v------v-------v---------------------------------------+
 | olenta_core (transistors)                                                    |
 |   bias: IBIAS mirror, cascode gates, VCMI replica, reference decoupling      |
 |                                                                              |
 |          +---------------+  O1  +-----------+  O2  +--------------+  Y, YB  |
 |  INP --->| int1          |----->| int2      |----->| comparator   |----+    |
 |  INM --->| sc1 ota1 trim |      | sc2 ota2  |      | StrongARM    |    |    |
 |          | CDS, C_DS, C_A|      | Cs2 Cd2   |      | and SR latch |    |    |
 |          +--^-----^---^--+      +-----^-----+      +------^-------+    |    |
 |             |     |   | reference selects, phases        | CMPCLK     |    |
 |             |     |   +--------------+-------------+------+            |    |
 |             |     |           +------+------+  +---+---------+         |    |
 |             |     |   CLK --->| clkgen      |->| refsel      |<--------+    |
 |             |     |  RST_N -->| P1 P1D P2   |  | bit latch,  |-------------------> BS
 |             |     |           | P2D, CMPCLK |  | BS buffer   |              |
 |             |     |           +-------------+  +-------------+              |
 +-------------+-----+----------------------------------------------------------+
     CAL_SHORT |     | TRIM[5:0]                                      BS |
 +-------------+-----+---------------------------------------------------v------+
 | olenta_digital (SystemVerilog)                                                |
 |   olenta_cal: shorts the input, sums BS over 32768 cycles, binary search of   |<--- CLK, RST_N, CAL_START
 |   TRIM, seventh window on the neighbouring code                               |---> CAL_DONE
 |   olenta_dec: sinc3 decimator of BS by R = 64 to 512, 28-bit words            |<--- DEC_RATIO[1:0]
 |                                                                               |---> DEC_WORD[27:0], DEC_VALID
 +-------------------------------------------------------------------------------+
```

The blocks, their ports and the clock phases are in doc/blocks.md.

## Results

All figures come from one run of the test command, `make test`, in a clean clone of
commit ac1f2f4 on 2026-12-24 with an empty HOME (`.ci/run`, 2385 s and 244.9 CPU-minutes;
report in build/signoff/olenta/report.json). It ended in SIGNOFF PASS for olenta, ota1, sc1
and trim, with every row met and all four planted faults of olenta caught. Its dc bench ran
with a 100 ns step cap that moved the DC errors beyond their spread (doc/notes/dc-step-cap.md),
so the cap is 20 ns again and the two dc rows below come from the bits of the 20 ns runs,
read with the window of the present bench: at ff_hot from `signoff sim signoff/olenta.toml dc
--corner ff_hot` at commit b761aa6, whose bits equal those of the CI run of 3e6370c, and at tt
and ss_cold from the bits of that CI run. The model's agreement at tt and ss_cold was not run
again with the 20 ns cap.
ota1, sc1 and trim are drawn, and every bench that holds them simulates their extracted
netlists (Magic, capacitance only). bias, ota2, sc2, the comparator, clkgen and refsel are
schematics with junction areas and estimated wire loads (doc/blocks.md, "Floorplan and
route loads"). signoff prints "met on the schematic" for these mixed netlists. The column
"Netlist" says which of the drawn blocks a bench holds, and "model" marks a figure of the
Python error model, whose parameters come from block runs at the same corner. The
schematic column keeps the figures of the CI run of bdfacb9, before any block was drawn;
where the bench changed since, it says so. Corners are tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). Noise is an
estimate from .noise, because ngspice has no periodic noise analysis.

| Row | Limit | Worst figure, run of 3e6370c | Range | Netlist | Schematic, run of bdfacb9 | Bench |
|---|---|---|---|---|---|---|
| In-band input noise, 10 Hz to 1 kHz | at most 15 uV rms | 8.04 uV rms (ff_hot) | 6.75 to 8.04 | ota1, sc1, trim extracted | 11.06 (estimate counted the P2 kT/C twice) | noise |
| First-integrator settling to 0.05 % | at most 350 ns | 183.0 ns (ss_cold) | ss_cold only | extracted | 157 | settling |
| OTA1 phase margin, worse of P1 and P2 | at least 55 deg | 75.95 deg (ss_cold) | 75.95 to 90.89 | extracted | 82.5 (voltage injection only) | ota1_loop |
| OTA2 phase margin, worse of P1 and P2 | at least 55 deg | 84.56 deg (ff_hot) | 84.56 to 86.78 | schematic | 84.5 | ota2_loop |
| Input offset before trim, 30 mismatch samples | within 12 mV | 0.389 mV (tt, sample 10) | 0.068 to 0.389 | extracted | 0.66 | offset |
| Trim range, smaller end | at least 12 mV | 13.24 mV (ff_hot) | 13.24 to 14.55 | extracted | 14.45 | trim |
| Power at 1.8 V, 27 C | at most 0.72 mW | 0.223 mW (tt) | tt only | extracted | 0.216 | power |
| OTA1 CMFB recovery | at most 10 us | 0.5 us (every corner, the bench's half-cycle resolution) | 0.5 | extracted | 4.74 (smaller step, reset recovery still running) | cmfb1 |
| OTA2 CMFB recovery | at most 10 us | 0.078 us (ff_hot) | 0.074 to 0.078 | schematic | 0.078 | cmfb2 |
| Start-up from a supply ramp | at most 50 us | 24.95 us (ss_cold) | 22.95 to 24.95 | extracted | 24.95 | startup |
| Slow sine amplitude error, whole modulator | at most 1 % FS | 0.040 % FS (tt, two half-period records) | tt only | extracted | 0.037 | sine |
| DC error at 0 and 0.45 V of either sign, whole modulator | at most 1 % FS | 0.142 % FS (ss_cold, bits of the CI run of 3e6370c) | 0.005 to 0.142 | extracted | 0.112 (150-cycle window) | dc |
| SNDR, -6 dBFS 100 Hz sine, 1 kHz band | at least 80 dB (stretch 86) | 92.29 dB (ff_hot) | 92.29 to 93.96 | model, extracted blocks | not run | model |
| Residual offset after calibration, offsets over the trim range | at most 0.5 mV | 0.265 mV (tt) | 0.252 to 0.265 | model, search on the calibration-mode offset | not run | model |
| Model against transistors, DC density at 0 and 0.45 V of either sign | at most 1 % FS | 0.249 % FS (ff_hot, the dc run at b761aa6; tt and ss_cold not run again) | 0.041 to 0.249 | model and extracted | not run | dc |
| Calibration bench, cases that fail | 0 | 0 (one listed miss, doc/calibration.md) | 33 cases | RTL, Icarus | not run | cal_bench |
| Output bits X or Z after reset | 0 | 0 | 2941 samples of olenta_digital | RTL, Icarus | not run | reset_test |
| Route violations, stock OpenROAD flow | 0 | 0 | olenta_digital on sky130hd | gates | not run | flow |
| Setup slack, slow and fast Liberty, 5 % derate | at least 0 ns | 373.14 ns (slow) | 373.14 to 392.06 | gates | not run | flow |
| Hold slack, slow and fast Liberty, 5 % derate | at least 0 ns | 0.16 ns (fast) | 0.16 to 0.63 | gates | not run | flow |
| Input switch R_on C, 0.45 to 1.35 V (project row) | at most 30 ns | 24.6 ns (ss_cold) | ss_cold only | one switch | 23.2 | ron |
| t_d at the switch gates, both modes (project row) | at least 3 ns | 6.25 ns (ff_hot) | ff_hot only | extracted | 4.43 (at clkgen's outputs) | clkgen |
| t_no at the switch gates, both modes (project row) | at least 5 ns | 6.95 ns (ff_hot) | ff_hot only | extracted | 6.13 (at clkgen's outputs) | clkgen |
| Comparator decision at 1 mV (project row) | at most 10 ns | 2.49 ns (ss_cold) | 0.92 to 2.49 | schematic | 2.45 | comparator |
| Overlap of VREFP and VREFN selects (project row) | 0 ns | 0 ns | 0 at every corner | schematic | 0 | refsel |
| BS bits latched wrong, reset included (project row) | 0 | 0 | 0 at every corner | schematic | 0 | refsel |
| Trim step from code 32 to 33, signed (project row) | at least 0.1 mV | 0.421 mV (ff_hot) | 0.421 to 0.469 | extracted | 0.489 (six-step measure) | trim |
| Smallest trim step at the carries, 30 samples (project row) | at least 0.1 mV | 0.424 mV (sample 27) | 0.424 to 0.443 | sc1 and trim extracted, summing nodes held | not run | trim_carry |
| Largest trim step at the carries, 30 samples (project row) | at most 0.8 mV | 0.453 mV (sample 18) | 0.450 to 0.453 | sc1 and trim extracted, summing nodes held | not run | trim_carry |
| Smallest trim step at the carries, nominal (project row) | at least 0.1 mV | 0.412 mV (ff_hot) | 0.412 to 0.454 | sc1 and trim extracted, summing nodes held | not run | trim_carry |
| Largest trim step at the carries, nominal (project row) | at most 0.8 mV | 0.475 mV (ss_cold) | 0.428 to 0.475 | sc1 and trim extracted, summing nodes held | not run | trim_carry |
| Offset in normal mode less offset in calibration mode (project row) | at most 0.1 mV | 0.0053 mV (ss_cold) | 0.0022 to 0.0053 | extracted | not run | offset |
| The same, 30 mismatch samples (project row) | at most 0.1 mV | 0.032 mV (sample 9) | 0.0006 to 0.032 | extracted | not run | offset |
| Calibration-mode offset at +0.45 V less at -0.45 V (project row) | at most 0.05 mV | 0.0043 mV (ff_hot) | 0.0024 to 0.0043 | extracted | not run | offset |
| The same, 30 mismatch samples (project row) | at most 0.05 mV | 0.013 mV (sample 25) | 0.00009 to 0.013 | extracted | not run | offset |
| O1 common mode at the first P1 after a three-cycle reset (project row) | within 20 mV of VCM | 7.81 mV (ss_cold, from a full start) | 0.72 to 7.81 | extracted | not run | reset |
| x1 at the first P1 after a three-cycle reset, RST_N released 20 ns before a rising CLK edge (project row) | at most 5 mV | 0.023 mV (tt, from a full start) | 0.006 to 0.023 | extracted | not run | reset |
| DC error at +0.45 V after 20 cycles of calibration short, no reset (project row) | at most 1 % FS | 0.076 % FS (tt) | tt only | extracted | not run | mode_change |
| Bias checks failed in the model bench's block runs (project row) | 0 | 0 | 0 at every corner | extracted | not run | model |
| Decimator words against the integer twin, cases that fail (project row) | 0 | 0 | 18 cases | RTL, Icarus | not run | dec_bench |
| SNDR from the decimator's words at R = 256, model's -6 dBFS 100 Hz sine (project row) | at least 80 dB | 92.40 dB | tt only | RTL and model | not run | dec_bench |
| The same against the SNDR routine on the same bits (project row) | at most 1 dB | 0.00 dB | tt only | RTL and model | not run | dec_bench |

The drawn blocks have their own configurations, each with DRC (the kit's KLayout deck and
Magic), LVS (Magic and Netgen) and one row on the extracted block. Each ended in SIGNOFF
PASS in the run above, with the figures below:

| Block | Size | Area | Row | tt | ss_cold | ff_hot | Picture |
|---|---|---|---|---|---|---|---|
| ota1 | 58.4 x 120.6 um | 7,041 um2 | open-loop DC gain, at least 60 dB | 66.0 dB | 65.6 dB | 65.5 dB | doc/plots/layout_ota1.png |
| sc1 | 237.8 x 248.1 um | 59,001 um2 | Cs1/Ci1 within 1 % of 0.2 | 0.19968 | 0.19972 | 0.19964 | doc/plots/layout_sc1.png |
| trim | 123.9 x 94.8 um | 11,749 um2 | MSB-to-LSB charge within 1 % of 32 | 32.03 | 32.03 | 32.04 | doc/plots/layout_trim.png |

- ota1 has its lvt input pair as a common centroid over two rows (ABBA over BAAB) with
  end dummies, the tail, cascode and load pairs matched about the same axis, and the CMFB
  capacitors mirrored about it. Every finger is at least 7 um wide, because the kit's
  models change bin there (doc/notes/ota1-layout.md).
- sc1 has the Cs1, Ci1 and C_DS units of both sides in one 8 x 7 array, interdigitated
  about its centre, in a ring of dummy units, with S1 and G1 of both sides side by side
  down the centre. C_DS keeps its bottom plate on S1, where it adds about 0.2 % to the
  summing node, because on G1 it would attenuate the OTA input by about 1 %. Every gate
  of the shared enable logic (ENI, ENIB, ENC, ENCB) is drawn as two halves mirrored about
  the centre, either side of a gap under the summing-node risers, so the input and the
  calibration short see the same offset (doc/notes/calibration-short-offset.md).
- trim has the units of both arrays interleaved in a 16 x 8 array so that bits 1 to 5
  have their centroids at the centre, with a ring of dummies, the bridge capacitors under
  the S1 ports, and bottom-plate wires shielded from XP and XM (doc/notes/layout-trim.md).

Four planted faults are caught in the same run, each a patch under tests/faults/ that
signoff applies to a copy:

| Fault | Slip | Caught by |
|---|---|---|
| clkgen_load_on_phase | a clkgen delay load hung on P2D instead of its slow node | clk_t_no |
| bias_cascode_diode_short | the NMOS cascode diode of bias drawn at l = 1 instead of 4, which leaves the ota1 input pair with about 50 mV | model_bias: the model bench's OTA1 loop run fails its bias check, so the model prints no figure |
| ota1_narrow_fingers | ota1 drawn with 5 um tail and load fingers, which LVS accepts but which move the O1 common mode | ota1_gain in signoff/ota1.toml |
| cal_window_short | every step of olenta_cal one cycle short, so each window counts 32767 bits | cal_bench, through the Python twin |

The crossings of the specification's ranges that the CI corners do not visit (ss at
1.62 V and 85 C, ff at 1.98 V and -40 C, ff at 1.62 V and 85 C, sf and fs at 1.62 V and
-40 C, typical transistors with high and with low passives) were run once outside CI
with the drawn blocks extracted, by `make crossings` at commit 0f869c6. Every row of
each block's shortest bench is met there, and doc/crossings.md records the command, the
figures and the failures that the earlier runs of that day found and that were mended
(a bench source in the one-phase rig, the cmfb1 step, and the clkgen phase complements).
In that run settling was slowest at ff, 1.98 V, -40 C (277.8 ns), where the O1 common mode
was still 0.27 V high five cycles after reset. Since reset holds the CMFB lines at their
working levels (commit 0a9c283) the same bench reads 126.1 ns there (`signoff sim
signoff/crossings/olenta_crossings.toml settling --corner ff_cold` at commit 7a5514d), and
the reset bench was run at each crossing on its own (doc/crossings.md).

Every row of the specification is met, and so is every project row. signoff/pending holds
the CI wall time, since the run above took 2260 s against the 30-minute aim and the
20-minute target and 236.6 CPU-minutes against 150 (see "Simulation time"), the circuit
fault that must move a figure of the model, and the calibration bench's one listed miss
(doc/calibration.md). The stretch goal of 86 dB SNDR in the model is met too.

The datasheet's curves are in doc/plots/ and are remade by `make plots`, each naming its
run: R_on of the input switch at ss_cold, the model's output spectrum at ff_hot, the DC
transfer on transistors against the model at tt, the first integrator's noise density, and
the three layouts. The layouts and the R_on plot were remade at commit 4aa8038, the others
at the commits that their titles name.

## Model

olenta/model.py is the second-order loop with the circuit's coefficients, the leak of each
integrator from its OTA's DC gain, OTA1's gain against output and its swing from a DC
sweep, the slewing and settling of O1 in P2, the in-band noise as a seeded white sequence
whose variance comes from the noise bench, the offsets in normal and in calibration mode,
and the trim word acting through the measured signed bit weights. The model bench
(olenta/modelbench.py) runs ota1_loop, ota2_loop, noise, an OTA1 DC sweep, the offset deck
(both modes in one transient) and the trim deck (eight codes in one transient) at its
corner through the sign-off header and netlist, under sign-off's own ngspice start-up file,
and prints no figure when a bias check of any of them fails. It then runs the model on a
-6 dBFS 100 Hz sine over 2^18 cycles, and olenta.calsearch, the twin of olenta_cal, on about
410 offsets at 1/8 of a trim step over the trim range. The search sees each offset as the
calibration short shows it, and the residual is judged on the offset that the input sees
(doc/notes/model-bench-signoff-settings.md). At ss_cold, alone on one core at commit
12eb3dc (`signoff sim signoff/olenta.toml model --corner ss_cold`), the block runs took
286 s, the sine 12 s and the search 20 s.

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.md | pins, operating conditions, electrical table, bitstream and views |
| doc/blocks.md | blocks, ports, clock phases, floorplan and route loads, noise estimate |
| doc/calibration.md | olenta_cal: search, cycle timing, aborts, twin and benches |
| doc/design_review.rst | findings of the design reviews and their fixes |
| doc/crossings.md | the crossing runs outside CI |
| doc/notes/ | one note a design failure, with its cause and fix |

The notes: doc/notes/bench-steps-core.md, doc/notes/bench-steps-offset-trim-dc-model.md, doc/notes/calibration-short-offset.md, doc/notes/ci-cpu-budget.md, doc/notes/clock-delays.md, doc/notes/comparator-latch.md, doc/notes/dc-paths-leakage.md, doc/notes/input-switch-rc.md, doc/notes/int1-common-mode-start.md, doc/notes/int2-reset-and-cmfb.md, doc/notes/layout-trim.md, doc/notes/model-bench-parallel-runs.md, doc/notes/model-bench-signoff-settings.md, doc/notes/model-trim-first-steps.md, doc/notes/noise-operating-point.md, doc/notes/one-phase-cmc-source.md, doc/notes/ota1-cmfb-level.md, doc/notes/ota1-layout.md, doc/notes/ota1-p1-margin.md, doc/notes/ota1-tail-headroom.md, doc/notes/ota2-loop-measure.md, doc/notes/ota2-mirrors.md, doc/notes/reset-recovery-offset.md, doc/notes/vcmi-level.md.

## Tools

The project needs the SKY130 kit (sky130A under $PDK_ROOT, with sky130_fd_pr and
sky130_fd_sc_hd), ngspice 45, Magic and Netgen (layout build, extraction and LVS), KLayout
and its Python module (DRC and the layout pictures), Icarus Verilog 13, Yosys with
read_slang and OpenROAD with the OpenROAD flow scripts under $FLOW_HOME (the calibration
logic), Python 3 with numpy, pytest, matplotlib and cocotb, and the sign-off command
`signoff`, which is installed on the development machines. Sign-off is
`signoff run signoff/olenta.toml` together with the drawn blocks' configurations
(signoff/ota1.toml, signoff/sc1.toml, signoff/trim.toml), and only a last line of
SIGNOFF PASS is signed off. An item that is not met stays listed with its reason in
signoff/pending, and the run then ends in SIGNOFF OPEN.

## Commands

| Command | What it does |
|---|---|
| `make setup` | installs the Python packages from requirements.txt |
| `make demo` | the main job: builds the drawn blocks and runs the whole modulator converting a -6 dBFS sine at typical, printing its amplitude error (about 6 minutes: the sine bench took 377 s of CPU alone at commit 948780e) |
| `make test` | the tests: unit tests, layout build, `signoff run` on every configuration in signoff/ and signoff/pending (2260 s and 236.6 CPU-minutes in the CI run above; .ci/run prints both) |
| `make layout` | builds build/layout/CELL.mag and CELL.gds from the Magic scripts in layout/ |
| `make plots` | remakes the datasheet curves in doc/plots/ (9 min 6 s on 8 cores at commit 2020df6) |
| `make crossings` | runs each block's shortest bench at the crossings, outside CI, and writes doc/crossings.md |

## Simulation time

The whole modulator (olenta_core with ota1, sc1 and trim extracted, their dummies and
fingers included) took 2.5 s per clock cycle in a 30-cycle power run at tt alone on the
8-core development machine of commit e39605e, against 1.5 s with every block a schematic.
On the machine of the run below the offset deck took 58 s alone at tt for 18 cycles, about
the design review's 95 s for 32 cycles, but a run beside seven others takes about 1.85 times
its CPU time alone (doc/notes/ci-cpu-budget.md, "Third round").

The CI run of ac1f2f4 took 2385 s and 244.9 CPU-minutes on 8 cores, against the 30-minute
aim and 150 CPU-minutes, so the CI budget is still missed (signoff/pending). Where the time
went and every change, with each figure before and after, is in doc/notes/ci-cpu-budget.md.
The offset and trim decks now recover for two cycles after reset and read each code from
two steps, the clock bench times its edges by a tenfold reltol instead of a 0.2 ns cap, the
sine is read from two records of half a period run side by side, the dc window starts 4
bits after reset, and the drawn blocks' configurations run beside the modulator's. Those
cuts took 22 to 86 % off their runs alone, but the runs inside the benches (three dc inputs
at once in each corner's slot, the two sine records, the flow's two threads and the drawn
configurations) put up to 16 processes on the 8 cores, and the whole modulator then took
2.9 to 3.0 s of CPU per cycle against 2.5 in the run of 3e6370c. By run folder the 33 offset
runs took 67 minutes, the dc bench 46, the model bench 37, trim_carry 20, startup 20 and
the sine 19. The dc runs now go one after another in each corner's slot.
