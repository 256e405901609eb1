# Blocks, ports and phases

Every block is one SPICE subcircuit in circuits/, named as the file. Ports are listed in
subcircuit order. Digital levels are VSS and VDD. The bench feeds VREFP = 1.35 V,
VREFN = 0.45 V and VCM = 0.90 V, each through its own source resistance.

## Clock phases

CLK high is the P1 half and CLK low the P2 half. A delayed phase (P1D, P2D) rises
with its phase, within a gate delay, because both follow the same slow node of clkgen,
and falls t_d later, so bottom plates open after top plates.
P2 rises only after P1D has fallen, and P1 only after P2D has fallen (t_no).
Every phase has a complement (P1B, P1DB, P2B, P2DB). CMPCLK is low during P1, so the
comparator precharges in P1 and decides from the falling edge of P1.

| Phase | First integrator | Second integrator | Comparator |
|---|---|---|---|
| P1 | S1 to VREFN, Cs1 bottom plate to the input (or VCM under CAL_SHORT), C_A closes the OTA loop and C_DS stores the offset | Cs2 and Cd2 top plates to the summing node, Cd2 bottom plate to the reference of the latched bit, Cs2 bottom plate to VCM | precharge |
| P2 | Ci1 joins S1, Cs1 bottom plate to the reference picked by Y, trim rail swings, C_A recharged between VCM and VCMI | Cs2 samples O1, Cd2 and Cs2 top plates to VCM, Cd2 bottom plate to VCM | decides at P1 falling, SR latch holds Y |

## Ports

| Block | Ports |
|---|---|
| bias | IBIAS VCMI VBN1 VBNC1 VBPC1 VBP1 IB2 VREFP VREFN VDD VSS |
| ota1 | G1P G1M O1P O1M VCM VBN1 VBNC1 VBPC1 VBP1 CMC P1 P1B P2 P2B RST RST_N VDD VSS |
| sc1 | INP INM VCM VREFP VREFN VCMI S1P S1M G1P G1M O1P O1M P1 P1B P1D P1DB P2 P2B P2D P2DB SP1P SN1P SP1M SN1M CAL_SHORT RST RST_N VDD VSS |
| trim | TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 S1P S1M VREFP VREFN P1 P1B P2 P2B VDD VSS |
| ota2 | G2P G2M O2P O2M VCM IB2 P1 P1B P2 P2B RST VDD VSS |
| sc2 | O1P O1M G2P G2M O2P O2M VCM VREFP VREFN P1 P1B P1D P1DB P2 P2B P2D P2DB SPD2P SND2P SPD2M SND2M RST RST_N VDD VSS |
| comparator | O2P O2M CMPCLK Y YB VDD VSS |
| clkgen | CLK RST_N P1 P1B P1D P1DB P2 P2B P2D P2DB CMPCLK RST VDD VSS |
| refsel | Y YB P1D P1DB P2 P2D P2DB RST_N SP1P SN1P SP1M SN1M SPD2P SND2P SPD2M SND2M BS VDD VSS |

The hierarchy files int1 (ota1, sc1, trim), int2 (ota2, sc2) and olenta_core (all of
the above) are only included by benches.

## Signal conventions

- OTA1 inverts from G1 to O1 (the device gated by G1P drains to the O1P side), so Ci1
  on the P side runs from S1P to O1P.
- Y is high when O2P is above O2M at the decision. BS is a copy of Y latched in P2,
  reset to 0 by RST_N, valid at the rising edge of CLK.
- Reference selects for Cs1, from refsel: SP1P = NAND(Y, P2D) drives the PMOS from the
  P-side bottom plate to VREFP, SN1P = NOR(Y, P2DB) the NMOS to VREFN. The M-side
  selects are their complements (SP1M = NOT SN1P, SN1M = NOT SP1P), which equal the
  same gates with YB, so refsel leaves its YB input unused. Y = 1 subtracts full scale
  from the input.
- Reference selects for Cd2 come from YL, the copy of Y latched while P2 is high:
  SPD2P = NAND(YL, P1D), SND2P = NOR(YL, P1DB), and the M side their complements.
- CMPCLK is the inverse of P1 and rises 0.2 to 0.8 ns after P1 falls.
- IB2 is a 10 uA current that bias sources into ota2, which builds its own gate biases
  from it.
- TRIM is offset binary with a reset value of 32. TRIM + 1 raises the input-referred
  offset by one LSB (the converter reads the input as higher), so during calibration a
  positive bitstream sum clears the bit under test.
- RST is the complement of RST_N, made in clkgen.
- In reset the integrator nodes are held at their working levels: O1 and O2 at VCM, CMC
  of ota1 at VBP1 and CMC of ota2 at IB2 (their refresh levels), F1 at VREFN, G1 at VCMI
  and G2 at VCM. The CMFB sense capacitors then hold their working charge when RST_N
  rises, whatever the operating point left on them.
- CMC, the gate line of the OTA1 loads that the CMFB drives, is brought out of ota1 only
  so that one-phase testbenches can give it a DC path. Nothing connects to it in the core.

## Switch timing

t_d and t_no are measured where the switches are driven, not at clkgen's outputs. The
Cs1 input gates are driven by ENI and ENIB, which sc1 makes from P1D through a NOR and an
inverter, the Cs1 VCM gates of the calibration short by ENC and ENCB, made the same way,
and the Cs1 reference switches by the refsel selects. The clkgen bench times both modes in
one transient (CAL_SHORT rises in P2 of cycle 4), and each row takes the smaller of the two. A switch is taken to
conduct once its gate passes the level of the node it switches by its own threshold. The
clkgen bench finds each threshold at the corner from a diode-connected copy of the switch
type at 100 nA per square, with its source at the switched level (0.45 V for S1, VREFN
and the Cd2 reference, 0.9 V for the inputs, O1 and VCM, 1.35 V for VREFP).

| Figure | From | To |
|---|---|---|
| t_d, first integrator | S1 switch opens (P1), or Ci1 switch opens (P2) | last Cs1 bottom-plate switch opens |
| t_no, first integrator | last Cs1 bottom-plate switch opens | first switch of the next phase closes (S1, Ci1, input or reference) |
| t_d, second integrator | Cs2 top-plate TG opens | last Cs2 or Cd2 bottom-plate switch opens |
| t_no, second integrator | last Cs2 or Cd2 bottom-plate switch opens | first switch of the next phase closes |

The rows hold the smallest of each over both transitions and two cycles of conversion,
so both values of the bit are seen.

## Floorplan and route loads

The clock and select nets between blocks are not drawn yet, so their loads are estimated
from the planned floorplan. The first integrator (sc1 with trim below it, then ota1)
sits on the left, int2 and the comparator on the right, and clkgen with refsel in a strip
under the switch rows between them. Each route is taken on metal2 at 0.1 fF/um, which is
the kit's 17.5 aF/um2 and 37.8 aF/um per edge for a 0.14 um wire plus about a quarter for
its neighbours. Every kit-cell output adds 1.5 fF of drain junction, because the kit's
cell netlists carry no junction areas.

| Nets | Route | Load |
|---|---|---|
| P1, P1B, P2, P2B (sc1, trim, ota1, sc2, ota2) | 600 um | 61.5 fF |
| P1D, P1DB, P2D, P2DB, RST (sc1, sc2, refsel) | 450 um | 46.5 fF |
| SP1P, SN1P, SP1M, SN1M (refsel to sc1) | 250 um | 26.5 fF |
| SPD2P, SND2P, SPD2M, SND2M (refsel to sc2) | 150 um | 16.5 fF |
| CMPCLK, BS | 100 um | 11.5 fF |

Inside a drawn block the wiring comes from its extracted netlist instead.

## Noise estimate

ngspice has no periodic noise analysis, so the noise bench builds the in-band input noise
from one-phase .noise runs of int1. Each source is counted once.

| Part | What it holds |
|---|---|
| cds_uv | the in-band .noise density of int1 in P2, referred to the OTA input (the loop-break source at G1), times the CDS transfer \|1 - exp(-j pi f / fs)\|^2, with a gain of one to the input, since a change dv at the OTA input moves about Cs1 dv of charge, as an input change of dv does (the S1 parasitics add a few percent) |
| ktc_uv | (2kT/Cs1 + 2kT/C_DS)/OSR, the P1 samples of Cs1 and of C_DS on both sides |
| sampled_uv | the total noise on S1 in P2 (OTA and switches, which holds the P2 kT/C of Cs1) and on G1 in P1 (the OTA noise that C_DS keeps), each a white sequence whose variance puts 1/OSR of itself into the band |
| inband_uv | the root sum of squares of the three |

