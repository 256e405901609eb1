# Calibration short read a smaller offset than the input

Once the calibration mode was simulated on the drawn core, the first integrator read an
offset about 1 mV larger in normal mode than with CAL_SHORT high. The calibration trims
the offset that the short shows, so about 1 mV was left at the input against the 0.5 mV
residual limit. On the schematic both modes read the same offset.

## How it was found

We ran the offset deck with its window moved after the reset recovery (cycles 16 to 22,
`tran 2n 23u`, the sign-off start-up file, sc1, ota1 and trim extracted), once in normal
mode at zero input and once with CAL_SHORT high and INP - INM = +0.45 V, and then again on
copies of the extracted netlist with chosen coupling capacitors edited.

| Netlist at tt, commit 705fb31 | Normal mode | Calibration mode |
|---|---|---|
| extracted as drawn | 1.235 mV | 0.166 mV |
| couplings of ENI, ENIB, ENC and ENCB to S1 and G1 made equal on both sides | 0.684 mV | 0.417 mV |
| the same, and also ENIX and ENCX | 0.625 mV | 0.494 mV |
| the same, and every other P and M pair of those four lines | 0.685 mV | 0.419 mV |

Only the lines whose activity depends on the mode matter. In normal mode ENI and ENIB
toggle and ENC and ENCB are static, and in calibration mode the reverse. A line that falls
while S1 and G1 float leaves its coupled charge on them, and an unequal charge on the two
sides reads as an input. ENI coupled 0.46 fF to S1P and 0.31 fF to S1M, and 0.45 fF to G1P
and 0.24 fF to G1M, while ENC coupled the other way round. Static lines (CSB, CAL_SHORT)
return to their level before the charge is used, so they add nothing.

The cause was the placement of the shared gate logic. The NOR gates and inverters that make
ENI, ENIB, ENC and ENCB sat whole in a row across the centre, ENI's drivers left of the axis
and ENC's right of it. Their drain straps run down to channel A across the summing-node
tracks, which lie on the P side left of the axis and on the M side right of it, and the
summing-node risers passed directly over the gates.

## Fix

- Every shared gate (XIC1 to XIC4, XNI1 to XNI4, XNC1 to XNC4, XII1, XII2) is drawn as two
  halves mirrored about the array's centre line, so each enable strap that crosses a P-side
  track has a twin crossing the M-side track at the mirror position. XIC1 grew from 0.5 to
  1 um so that its halves are legal devices.
- The halves sit either side of a 20 um gap under the four summing-node risers, so no gate
  lies under them.

A first try with the gap alone, the gates still whole, left 0.476 mV against 0.144 mV,
because the drain straps still crossed one side's tracks only.

After the fix the extracted couplings differ between sides by at most 0.018 fF, the same sign
for both enables, and the two modes agree:

| Commit 68f4a27, nominal | Normal mode | Calibration mode | Difference |
|---|---|---|---|
| tt | 0.302 mV | 0.308 mV | 0.006 mV |
| ss_cold | 0.281 mV | 0.281 mV | 0.000 mV |
| ff_hot | 0.297 mV | 0.311 mV | 0.014 mV |

The schematic reads 0.311 and 0.308 mV at tt. The offset bench now measures both modes at
every corner and over the 30 mismatch samples, and its rows hold the difference within
0.1 mV and the calibration-mode reading within 0.05 mV between inputs of +0.45 and -0.45 V.
