# Clock generator delays

The kit's dlygate4sd3_1 delay cell could not be simulated at ss: the model rejects its
0.42/0.5 pfet_01v8_hvt device, and the run aborts. clkgen therefore uses no kit delay
cells. A cross-coupled NAND pair makes P1DB and P2DB, each loaded by a MIM capacitor,
which sets t_d. The delayed phases come from a NOR pair so that P1D and P2D can never be
high together.

The first sizing (0.3 pF) met t_d of 3.96 ns and t_no of 5.56 ns at ff_hot with 250 fF on
every phase. Inside the whole modulator the phases carry less than that, and a scratch
run of the core at ff_hot (not kept) gave t_d of 1.8 ns and t_no of 3.0 ns. The clkgen
bench then loaded clkgen with the whole modulator, and 0.8 pF delay loads gave t_d
4.43 ns and t_no 6.13 ns at clkgen's outputs at ff_hot.

Those figures were taken at clkgen's outputs at half supply, but the Cs1 input gates are
driven by ENI and ENIB, which sc1 makes from P1D through a NOR and an inverter. Measured
at the switches' gates and thresholds (doc/blocks.md, "Switch timing"), the first
integrator's t_no was 4.88 ns at ff_hot, and 5.16 ns once the clock nets carried their
route loads, below the 5 ns of the plan or with no margin (`signoff sim
signoff/olenta.toml clkgen --corner ff_hot` on the uncommitted tree just before commit
1286137, with 0.8 pF delay loads).

Fix: delay loads of 1.15 pF (24 x 24 um). The same command at commit 1286137 gives
t_d 5.82 ns and t_no 7.32 ns at ff_hot on the schematic. The figures of the sign-off run
are in the README.

The crossing run then found the Cs2 bottom plate opening 0.07 to 0.12 ns before its top
plate at fs, 1.62 V, -40 C (`make crossings`, and the clkgen bench at that corner with
t_d taken to the first bottom plate that opens). There the lvt half of a 0.9 V TG never
conducts, and the PMOS half turns off when its gate passes 0.09 V. P1DB and P2DB were the
slow nodes themselves, and a slow edge passes 0.09 V almost as soon as it starts, before
the top plate's P1B or P2B, which come two gates after CLK.

Fix: the slow nodes are now internal (P1S, P2S), and P1DB and P2DB are inverted from P1D
and P2D, so every delayed complement is a restored edge that follows its delayed phase.
clkgen has 12 cells and refsel 9, one more than the 20 that the CPU plan assumed. At
fs_cold the second integrator's t_d is then 12.6 ns, and at ff_hot t_d is 6.30 ns and
t_no 7.03 ns with the drawn blocks extracted (`signoff sim signoff/olenta.toml clkgen
--corner ff_hot` and the crossing configuration's clkgen at fs_cold, on the uncommitted
tree before the commit that made this change).
