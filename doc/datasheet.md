# Olenta datasheet

Olenta is a second-order, 1-bit, fully differential switched-capacitor delta-sigma
modulator IP in SKY130 with start-up offset calibration. It digitises the slow monitor
channels of an optical transceiver, such as laser bias and received photodiode power,
from a 1 MHz clock and a 0.9 V differential reference. Its band is 1 kHz, so the
oversampling ratio is 500. The IP is olenta_core, the analog modulator on transistors,
with olenta_cal, the calibration logic in SystemVerilog.

The first integrator uses a telescopic cascode OTA with an lvt input pair, switched-capacitor
CMFB and correlated double sampling. Its level-shift capacitors float, so the OTA input
sits between 0.6 and 0.8 V while its output sits at mid-rail, and its offset and flicker noise are
cancelled. A 6-bit capacitive trim array injects charge at the first summing node, and
olenta_cal sets it at start-up from the bitstream with the input shorted to VCM.

## Pins

olenta_core:

| Pin | Direction | Level | Timing |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | |
| INP, INM | analog in | 0.9 V common mode, full scale at INP - INM = +-0.9 V | sampled on Cs1 while P1D is high, the delayed falling edge after CLK falls |
| VCM | analog in | 0.90 V | common-mode reference of the inputs, O1, O2 and CAL_SHORT |
| VREFP, VREFN | analog in | 1.35 V and 0.45 V | switched onto Cs1 in P2 and onto Cd2 in P1 |
| IBIAS | analog in | 10 uA sunk by the IP | |
| CLK | in | VSS to VDD, 50 % duty | P1 while high, P2 while low |
| RST_N | in | low resets the integrators, clkgen and BS | release 20 ns before a rising CLK edge, as the reset bench applies it |
| CAL_SHORT | in | high shorts both Cs1 bottom plates to VCM | from olenta_cal, changes at a rising CLK edge |
| TRIM0 to TRIM5 | in | trim word, offset binary, 32 is the middle | from olenta_cal, changes at a rising CLK edge |
| BS | out | bitstream, 1 for a positive input | latched while CLK is low, valid at the rising CLK edge |

olenta_cal (rtl/olenta_cal.sv):

| Pin | Direction | Function | Timing |
|---|---|---|---|
| clk | in | the modulator's CLK | rising edge |
| rst_n | in | asynchronous reset of every register, active low | release in step with clk |
| cal_start | in | a rising edge starts a search | synchronised by two flops |
| bs | in | BS of olenta_core | sampled at the rising edge |
| cal_short | out | to CAL_SHORT of olenta_core | high during a search |
| trim[5:0] | out | to TRIM5 to TRIM0 of olenta_core | 32 after reset and during an abort |
| cal_done | out | high after a search that ended normally | rises at edge 230080 of the search |

olenta_dec (rtl/olenta_dec.sv), beside olenta_cal in olenta_digital (rtl/olenta_digital.sv), where its ports carry the prefix dec_:

| Pin | Direction | Function | Timing |
|---|---|---|---|
| clk, rst_n, bs | in | shared with olenta_cal | rising edge, asynchronous reset |
| ratio[1:0] | in | R = 64, 128, 256, 512 for 0 to 3 | sampled at every rising edge, a change restarts the filter |
| word[27:0] | out | sinc3 sum of the bits, unsigned, 0 to R³ | registered every R clocks, held between |
| valid | out | high for one clock after each word free of start-up | the clock after the registering edge |

## Operating conditions

| Quantity | Value | As the testbenches apply it |
|---|---|---|
| Supply | 1.62 to 1.98 V | ideal source |
| Temperature | -40 to 85 C | |
| IBIAS | 10 uA into the pin | ideal current source from VDD |
| VCM | 0.90 V | 100 Ohm source, 10 nF on the board |
| VREFP, VREFN | 1.35 V, 0.45 V, fixed over supply | 100 Ohm source each, 10 nF on the board, 5 pF MIM on chip |
| INP, INM | 0.9 V +- 0.45 V | 500 Ohm source each |
| CLK | 1 MHz, 50 % duty | 2 ns edges through 100 Ohm |
| BS load | 20 fF | |
| Reset | RST_N low for 3 cycles or more | the integrators start empty, with O1 and O2 at their working common modes at the first P1, when RST_N rises 20 ns before a rising CLK edge (reset bench); released earlier while CLK is low, the first integrator keeps a charge at ss_cold that fails the 5 mV x1 row. BS is 0 |
| Start-up | 50 us at most from a supply ramp to a toggling bitstream | startup bench |
| Calibration | 230,080 cycles (0.23 s) from the edge that raises CAL_SHORT, which is two edges after the first edge that samples CAL_START high | doc/calibration.md |

A calibration is 256 cycles of settling with the input shorted, then six steps of the binary
search and a seventh on the neighbouring code, each step 64 cycles of wait and a window of
32,768 counted bits. The search aborts, with TRIM back at 32 and CAL_DONE low, when the
bitstream keeps one value for 64 counted bits, so a missing or stuck BS never leaves a
wrong trim word. The cycle-by-cycle timing is in doc/calibration.md.

## Electrical characteristics

Every figure is the worst over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C,
high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C), or over the 30 fixed-seed
mismatch samples at tt where the row says so, from the CI run of commit ac1f2f4
(`make test` in a clean clone), in which every row was met. The two DC rows come from the
bits of the dc bench's 20 ns runs (README, "Results"), since that run's dc bench had a
step cap that was taken back. "Extracted" means that ota1, sc1 and trim
are simulated from their extracted layouts and the other blocks from their schematics,
"model" that the figure comes from the Python error model with parameters from block runs
at the same corner. Noise is an estimate from .noise, because ngspice has no periodic noise
analysis.

| Parameter | Limit | Worst | Where | Source |
|---|---|---|---|---|
| In-band input noise, 10 Hz to 1 kHz | at most 15 uV rms | 8.04 uV rms | ff_hot | extracted, .noise estimate |
| First-integrator settling to 0.05 % | at most 350 ns | 183.0 ns | ss_cold | extracted |
| OTA1 phase margin with integrator load | at least 55 deg | 75.95 deg | ss_cold | extracted |
| OTA2 phase margin with integrator load | at least 55 deg | 84.56 deg | ff_hot | schematic |
| Input offset before trim, 30 samples | within +-12 mV | 0.389 mV | tt, sample 10 | extracted |
| Offset in normal mode less offset in calibration mode | at most 0.1 mV | 0.032 mV | tt, sample 9 | extracted |
| Calibration-mode offset at +0.45 V less at -0.45 V input | at most 0.05 mV | 0.013 mV | tt, sample 25 | extracted |
| Trim range, smaller end | at least 12 mV | 13.24 mV | ff_hot | extracted |
| Residual offset after calibration | at most 0.5 mV | 0.265 mV | tt | model, search on the calibration-mode offset, trim steps extracted |
| SNDR, -6 dBFS 100 Hz sine, 1 kHz band | at least 80 dB (stretch 86 dB) | 92.29 dB | ff_hot | model |
| Model against transistors, DC density at 0 and +-0.45 V | at most 1 % FS | 0.249 % FS | ff_hot (tt and ss_cold not run with the 20 ns cap) | model and extracted |
| Power at 1.8 V, 27 C | at most 0.72 mW | 0.223 mW | tt | extracted |
| OTA1 CMFB recovery from a common-mode step | at most 10 us | 0.5 us (the bench's resolution) | every corner | extracted |
| OTA2 CMFB recovery from a common-mode step | at most 10 us | 0.078 us | ff_hot | schematic |
| Start-up from a supply ramp | at most 50 us | 24.95 us | ss_cold | extracted |
| O1 common mode at the first P1 after a three-cycle reset from full integrators | within 20 mV of VCM | 7.81 mV | ss_cold | extracted |
| x1 at the first P1 after a three-cycle reset from full integrators, RST_N released 20 ns before a rising CLK edge | at most 5 mV | 0.023 mV | tt | extracted |
| Slow sine amplitude error, whole modulator | at most 1 % FS | 0.040 % FS | tt | extracted |
| DC error at 0 and +-0.45 V, whole modulator | at most 1 % FS | 0.142 % FS | ss_cold | extracted |
| DC error at +0.45 V after 20 cycles of calibration short, no reset | at most 1 % FS | 0.076 % FS | tt | extracted |
| Input switch R_on C, 0.45 to 1.35 V | at most 30 ns | 24.6 ns | ss_cold | schematic, one switch |
| Delay t_d at the switch gates, both modes | at least 3 ns | 6.25 ns | ff_hot | extracted |
| Non-overlap t_no at the switch gates, both modes | at least 5 ns | 6.95 ns | ff_hot | extracted |
| Comparator decision at 1 mV | at most 10 ns | 2.49 ns | ss_cold | schematic |
| Overlap of the VREFP and VREFN selects | 0 ns | 0 ns | every corner | schematic |
| BS bits latched wrong, reset included | 0 | 0 | every corner | schematic |
| Trim step from code 32 to 33, signed | at least 0.1 mV | 0.421 mV | ff_hot | extracted |
| Trim steps at the carries, 30 samples | 0.1 to 0.8 mV | 0.424 to 0.453 mV | tt samples 27 and 18 | sc1 and trim extracted, summing nodes held |
| Calibration bench, cases that fail | 0 | 0 of 33, one listed miss | | RTL on Icarus, around the model |
| Output bits X or Z after reset | 0 | 0 | | RTL on Icarus, olenta_digital |
| Decimator words against the integer twin | 0 failing cases | 0 of 18 | | RTL on Icarus |
| SNDR from the decimator's words, R = 256 | at least 80 dB | 92.40 dB | tt | RTL on Icarus, model bitstream |
| Route violations after the stock flow | 0 | 0 | | sky130hd gates |
| Setup and hold slack, slow and fast Liberty, 5 % derate | at least 0 ns | 373.14 ns and 0.16 ns | slow, fast | sky130hd gates, routed, olenta_cal and olenta_dec together |

The drawn blocks have their own sign-off, also SIGNOFF PASS in the same run: ota1 open-loop
gain 65.5 dB at least (limit 60 dB), Cs1/Ci1 0.19964 to 0.19972 (within 1 % of 0.2) and the
trim MSB-to-LSB charge 32.03 to 32.04 (within 1 % of 32), each with DRC and LVS clean.

The synthesised olenta_cal has 770 cells (80 flops) and 6,188 um2 of cells on a die of
olenta_digital (olenta_cal and olenta_dec) is 222.8 x 222.8 um at 46 % utilisation (flow run on the tree of commit 28b25d2).

## Bitstream

BS is 1 for a positive input. Written as y = 2 BS - 1, its mean over a long record is
(INP - INM) / 0.9 V, so y = +1 throughout would be +0.9 V and y = -1 throughout -0.9 V.
The loop is second order with one cycle of delay from the input sample to the bit, and it
stays stable to at least +-0.7 V (the DC sweep below). After RST_N rises BS is valid at
every rising CLK edge, and the first 4 bits after a reset are left out of the DC figures
while the integrators settle.

A sinc3 decimator by 16 followed by a low-pass filter with its edge at 1 kHz gives the band.
The SNDR figures of this datasheet come from olenta/sndr.py, which applies sinc3 by 16,
corrects its droop in band and takes a 7-term Blackman-Harris FFT.
`python3 -m olenta.measure sndr FILE --vdd V --t0 T --fin F --cycles N` applies it to an
ngspice wrdata record of v(bs).

## Decimator

olenta_dec turns BS into words at 1 MHz / R. A bit counts 1 when BS is high and 0 when it
is low, so a word is the sinc3 sum of the bits, an unsigned integer from 0 to R³, and the
input is 0.9 V × (2 word − R³) / R³. Its first two words after reset or a change of R hold
the filter's start-up and are not marked valid, so the first valid word comes 3R clocks
after the start. doc/decimator.md gives the timing in full.

| R | Output rate | Group delay | Gain at 1 kHz |
|---|---|---|---|
| 64 | 15625 S/s | 94.5 us | -0.18 dB |
| 128 | 7812.5 S/s | 190.5 us | -0.71 dB |
| 256 (main) | 3906.25 S/s | 382.5 us | -2.87 dB |
| 512 | 1953.125 S/s | 766.5 us | -12.40 dB, for channels near DC |

From the words at R = 256 the model's -6 dBFS 100 Hz sine at tt gives 92.40 dB SNDR in the
1 kHz band, the figure that olenta/sndr.py gives on the same bits (dec_bench, commit
28b25d2). A record of 140544 bits is the shortest that places the tone clear of DC in both.

## Curves

Each curve is remade by `make plots`, which reruns its source, and names its run in its
title. The model curves were made at commit 2020df6, before the model took its offset
after the first integrator's recovery from reset (doc/notes/reset-recovery-offset.md). At
tt that moves the model's offset from 1.68 to 1.25 mV, or 0.05 % FS on the DC curve, and
at ff_hot the SNDR from 92.3 to 92.4 dB.

| Curve | File | Source |
|---|---|---|
| Input switch on-resistance across the input range, ss, 1.62 V, -40 C | doc/plots/ron_ss_cold.png | ron bench, one transmission gate on the schematic |
| Model output spectrum, -6 dBFS 100 Hz sine, 2^18 bits, at ff_hot, the corner of lowest SNDR | doc/plots/spectrum_ff_hot.png | model bench |
| DC transfer and density error, transistors against the model, at tt | doc/plots/dc_tt.png | dc_sweep bench (signoff/plots/olenta_plots.toml), olenta_core with ota1, sc1 and trim extracted, and the model at the same corner |
| Input noise density of the first integrator in P2, before and after the CDS transfer, at tt | doc/plots/noise_tt.png | noise bench (.noise estimate), extracted |
| Layouts of ota1, sc1 and trim | doc/plots/layout_ota1.png, layout_sc1.png, layout_trim.png | the GDS built by `make layout` |

## Views

| View | Where | State |
|---|---|---|
| Schematic | circuits/, one SPICE subcircuit a block, with int1, int2 and olenta_core above them | every block |
| Layout | layout/ota1.tcl, sc1.tcl, trim.tcl, Magic scripts built by `make layout` | ota1, sc1 and trim, DRC and LVS clean |
| Extracted netlists | build/extracted/, made by signoff from the built layouts (capacitance only) | ota1, sc1 and trim; every bench that holds them simulates them |
| Model | olenta/model.py, run by olenta/modelbench.py with parameters from block runs at each corner | second-order loop, OTA gains and OTA1 swing, OTA1 settling and slewing, in-band noise, offset and trim |
| RTL | rtl/olenta_cal.sv and rtl/olenta_dec.sv in rtl/olenta_digital.sv, with their cocotb benches, reset test and the stock OpenROAD flow in flow/ | synthesised, placed and routed together on sky130hd at slow and fast corners |

Not yet built:

- layouts of bias, ota2, sc2, comparator, clkgen and refsel, and of the IP as a whole, so
  their figures are schematic figures with estimated wire loads;
- a netlist that joins olenta_core with the synthesised olenta_cal, so calibration is
  run on the model and the RTL only, never on transistors with the logic in the loop;
- the buffer for single-ended inputs, which is later work.
