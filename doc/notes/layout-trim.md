# Trim layout and the LSB charge

The first drawn trim array (8807308) read an MSB-to-LSB charge ratio of 30.83 at tt in the
trim_ratio bench on the extracted netlist. The limit is 31.68 to 32.32, and the schematic reads 32.00.

## Cause

On the extracted netlist the M-side LSB had 1.05 fF of wiring capacitance to XM, while every
other bit had 0.67 to 0.68 fF per unit. The BTM0 riser is the metal4 riser nearest the right
end, and it ran about 9 um beside the XM riser with nothing between them. On the P side the VSS
riser sits between the XP and BTP0 risers, so BTP0 had no excess.

The columns also needed shielding. Each unit's bottom-plate strip faces the top plate of the
next column, and where that column belongs to the other side, the complement array couples into
XM or XP. Without shields this was up to 1.7 fF (BTP5 to XM), and the 0.6 um shields of 8807308
still left about 0.1 fF on some bits.

## Fix

- A second VSS riser at the right end mirrors the left one.
- The VSS metal4 shield between every two unit columns is 0.8 um wide and covers the outermost tracks.

After the fix the wiring per unit is 0.64 to 0.66 fF on every bit of both sides, and the
coupling from one side's bottom plates to the other side's top plate is under 0.06 fF a bit.
trim_ratio reads 32.03 at tt, ss_cold and ff_hot.
