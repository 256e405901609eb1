Design review of the architecture
=================================

The plan was reviewed before any design work by readers who had only the
requirements and the plan. Each finding below was worked out by hand on a
concrete case. The table keeps the failing case, its severity, the fix that
was taken and the test or run that covers it now. A run named here is part of
``signoff run signoff/olenta.toml`` unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A sign-only binary search leaves up to a whole LSB. With a 0.43 mV LSB the
       residual reaches 0.53 mV over a sweep of offsets, above 0.5 mV.
     - serious
     - A seventh window counts the neighbouring code and keeps the code with the
       smaller sum. Windows of 32768 cycles.
     - ``model`` bench, row ``residual_offset`` at every corner over offsets at 1/8
       of a trim step across the trim range (the search runs on the calibration-mode
       offset, see 19), and the cocotb cases of ``cal_bench`` at k LSB plus and minus
       a small offset.
   * - 2
     - With a 0.43 mV LSB the smaller end of the trim range is 13.3 mV, and 12.0 mV
       with a 10 % ratio spread, so the 12 mV row has no margin.
     - serious
     - Nominal LSB 0.48 mV behind a 37 fF bridge capacitor.
     - ``trim`` bench, row ``trim_range`` at every corner.
   * - 3
     - A transmission gate at 0.9 V is nearly off at 1.62 V, slow, -40 C (about
       30 kOhm for 5/0.15 with 10/0.15), so resetting S1 to VCM misses the phase.
     - serious
     - S1 is reset to VREFN by lvt NMOS switches. The input gates are 30/0.15 lvt
       with 60/0.15 PMOS. The lvt input pair keeps VCMI low.
     - ``ron`` bench at ss_cold with its plot and the project's row ``ron_rc``
       (R_on times C at most 30 ns), ``settling`` at ss_cold.
   * - 4
     - In one-phase benches the capacitor-only nodes float, so the phase margin and
       the noise can be computed around a wrong bias with no error.
     - serious
     - Bench-only DC paths hold G1, S1 and the CMFB lines at their levels. The
       benches print their bias checks (see 14) and print no figure when one fails.
       The margin is the worse of the P1 and P2 loops.
     - ``ota1_loop``, ``ota2_loop`` and ``noise`` benches.
   * - 5
     - Sampled white noise was multiplied by 2/OSR instead of 1/OSR, and the OTA noise
       held on C_DS at the end of P1 was left out.
     - serious
     - 1/OSR. The noise bench prints the CDS-shaped part, the kT/C part and the
       sampled OTA noise of both phases, and their root sum of squares.
     - ``noise`` bench at every corner, and ``tests/test_noise.py`` on a white
       sequence of known variance.
   * - 6
     - The first plan's whole-modulator runs cost 150 to 570 core-minutes, beyond
       30 minutes of CI on 8 cores.
     - serious
     - Short runs (dc 140 cycles since the drawn blocks are extracted, sine 300,
       start-up 60, power 30), clkgen and refsel
       within 21 cells, seconds per cycle measured.
     - Seconds per cycle and the CI wall time in the README.
   * - 7
     - A sine fit on raw bits over 540 cycles is off by up to 0.9 % FS on an ideal
       modulator, against a 1 % row.
     - minor
     - sinc3 with M = 16, its gain corrected, then the fit.
     - ``tests/test_sinefit.py`` on an ideal-modulator bitstream, and the ``sine``
       bench.
   * - 8
     - A NAND SR latch flips Y while P1D still enables the Cd2 selects, so both
       reference switches of Cd2 conduct for a gate delay.
     - minor
     - The Cd2 selects come from a copy of Y latched in P2.
     - ``refsel`` bench, the project's rows ``refsel_overlap`` (no overlap) and
       ``refsel_bits`` at every corner.
   * - 9
     - nfet_01v8 input pairs leave about 0.11 V for the OTA2 tail at ss_cold.
     - minor
     - nfet_01v8_lvt input pairs in both OTAs.
     - ``ota2_loop`` and ``cmfb2`` at ss_cold.
   * - 10
     - With a fixed bias current gm falls hot, so settling at ss, 1.62 V, 85 C, which no
       CI corner visits, is about 1.5 times slower.
     - minor
     - A crossing run at ss, 1.62 V, 85 C with a 350 ns budget.
     - The crossing run recorded in doc/crossings.md (``make crossings``).

Second review
-------------

A second reading of the plan and the requirements gave two more cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The trim polarity was not stated. A VREFP unit on the P side subtracts from the
       input, so a wiring that reads naturally makes a higher code lower the density,
       and a search that clears the bit on a positive sum then walks to code 0 with
       about 20 mV left, while every magnitude row still passes.
     - serious
     - TRIM + 1 raises the input-referred offset by one LSB, so a positive sum clears
       the bit under test. The M array follows TRIM and the P array its complement.
     - ``trim`` bench measures signed shifts (codes 0, 15, 16, 31, 32, 33, 47, 48
       and 63), prints the signed steps for the model, and prints no range when a
       sign is wrong. The
       project's row ``trim_polarity`` holds the step from code 32 to 33 above 0.1 mV.
   * - 12
     - A bitstream that sticks halfway through the seventh window still holds both
       values in that window, so no all-equal window aborts the search and CAL_DONE
       rises on a dead bitstream.
     - serious
     - The search also aborts when BS keeps one value for 64 cycles in any window.
     - ``cal_bench``, case ``cal_stuck_bitstream`` (BS stops halfway through the
       seventh window), and the twin's comparison edge by edge.

Review of the first landing
---------------------------

The landed schematic was read as at a design review, with single-bench runs at ff_hot
and ss, 1.62 V, a waveform of the whole modulator at tt and the README followed from a
clean clone. No fault broke a row at a CI corner, but two checks guarded something other
than what they claimed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - clk_t_d and clk_t_no measured clkgen's outputs, but the Cs1 input gates are
       driven by ENI and ENIB, which sc1 makes through a NOR and an inverter. At
       ff_hot with the whole modulator as load the gap at the Cs1 bottom plate was
       4.3 ns while the row printed 6.1 ns against 5 ns.
     - serious
     - The clkgen bench measures at the switches' gates, at thresholds that it takes
       from diode-connected copies of each switch type, for both integrators. The
       first run there gave 4.88 ns, so the circuit was mended: the delay loads of
       clkgen grew from 0.8 to 1.15 pF, and after the crossing runs the slow nodes
       became internal, with every delayed complement a restored edge.
     - ``clkgen`` bench, rows ``clk_t_d`` and ``clk_t_no`` at ff_hot, and the planted
       fault ``clkgen_load_on_phase``.
   * - 14
     - The one-phase benches checked G1 within 10 mV of VCMI, but their bench inductors
       are DC shorts from G1 to VCMI, so the check could not fail.
     - serious
     - The check is replaced by the OTA's supply current against its tail mirror
       (within 20 %) and the drain-source voltages of the tail and of the input pair
       (at least 0.1 V), read from node voltages so that they also hold on the
       extracted ota1. The O1 common-mode check stays.
     - ``ota1_loop`` and ``noise`` at every corner.
   * - 15
     - The noise estimate added 4kT/Cs1 although the sampled P2 part already holds the
       P2 kT/C, and referred the OTA density to the input with a gain of
       (Cs1 + Ci1)/Cs1 instead of one.
     - minor
     - The kT/C part holds the P1 samples of Cs1 and of C_DS only, and the CDS part
       takes the density referred to the OTA input. doc/blocks.md states what each
       part holds.
     - ``noise`` at every corner, ``tests/test_noise.py`` and
       ``tests/test_noisebench.py``.
   * - 16
     - ota1_loop injected a voltage at G1, a gate facing the C_DS network, which errs
       by 6 to 9 %.
     - minor
     - Voltage and current injection combined, as ota2_loop does.
     - ``ota1_loop`` at every corner.
   * - 17
     - Clock wire loads were 5 fF a phase for routes across the modulator, and the
       kit's cells carry no junction areas.
     - minor
     - Route loads from the planned floorplan at 0.1 fF/um, 1.5 fF of junction on
       every kit-cell output (doc/blocks.md, "Floorplan and route loads").
     - ``clkgen`` and ``refsel`` benches.
   * - 18
     - The trim bench never crossed the major carries, where the search decides.
     - minor
     - The trim bench runs codes 15, 16, 31, 32, 33, 47 and 48 and prints every step.
     - rows ``trim_step_min`` (at least 0.1 mV) and ``trim_step_max`` (at most 0.8 mV)
       over the 30 mismatch samples.

Review of the specification as built
------------------------------------

Every row was met with ota1, sc1 and trim drawn, and the design was then read again with
single-bench runs at ss_cold, the offset deck in both modes at three corners, and the
README followed from a clean clone. Two paths had never been simulated: the calibration
short and the reset.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - No bench raised CAL_SHORT. On the drawn core the normal mode read 1.235 mV and
       the calibration mode 0.166 mV at tt, so the search trimmed about 1 mV too
       little and the calibrated offset was about 1 mV.
     - serious
     - The shared gates that make ENI, ENIB, ENC and ENCB are drawn as mirrored halves
       either side of a gap under the summing-node risers
       (doc/notes/calibration-short-offset.md). The model's search runs on the
       calibration-mode offset and its residual is judged in normal mode.
     - ``offset`` bench in both modes, rows ``mode_gap`` and ``isolation`` at every
       corner and over the 30 samples; ``model`` row ``residual_offset``; ``clkgen``
       rows at ENC and ENCB; ``mode_change`` on the whole core at tt.
   * - 20
     - Reset did not hold O1 at VCM. At ss_cold its common mode was 208 mV high after
       three cycles of reset, and the offset and trim windows read during the recovery.
     - serious
     - A reset that holds OTA1's CMFB line and O1 at their working levels
       (doc/notes/int1-common-mode-start.md); offset and trim windows after the
       recovery.
     - ``reset`` bench, rows ``reset_o1_cm`` and ``reset_x1`` at every corner and at
       the crossings (doc/crossings.md).
   * - 21
     - The model bench ran its block decks with a start-up file of its own, without the
       kit's ngbehavior=hsa, and only counted failed bias checks. At ss_cold its copy of
       ota2_loop sat 48 mV off VCM.
     - serious
     - The model and dc benches run their decks under sign-off's own start-up file and
       print no model figure when a bias check fails. One deck serves the trim bench
       and the model.
     - ``model`` and ``dc`` benches at every corner.
   * - 22
     - CI took 2444 s against its 30-minute aim, because every transient capped its
       step at 2 ns.
     - serious
     - A maximum step chosen for each bench and checked against a finer one, and the
       trim and offset samples stepped through their codes and modes in one transient
       (doc/notes/bench-steps-core.md, doc/notes/bench-steps-offset-trim-dc-model.md).
     - CI wall time printed by ``.ci/run`` and named in the README.
   * - 23
     - The datasheet leaves out what an integrator needs: input and reference currents,
       the IBIAS pin voltage, the worst-corner supply current, BS timing and overload.
     - minor
     - Open: these figures come with the drawn blocks and are not yet measured.
     - not yet covered
   * - 24
     - The clean-clone run spent 205 CPU-minutes for 1874 s on 8 cores, 87 of them in
       the 33 trim runs and 40 in the 33 offset runs, so a 2-core CI machine would need
       over 100 of its 120 minutes before the modes and the drawn blocks add theirs.
     - serious
     - The carries over mismatch read on sc1 and trim alone (``trim_carry``), the
       first-integrator trim deck at the corners only with eight codes, two steps an
       offset window, the dc window from cycle 20, KLU on every transient, the
       calibration bench fed from a bit memory, and the unit tests run beside the
       sign-off (doc/notes/ci-cpu-budget.md).
     - CI wall and CPU time printed by ``.ci/run`` and named in the README.
   * - 25
     - TRIM and CAL_SHORT change 1 ns after the rising CLK edge, while P2 falls 0.84 to
       1.07 ns after it, so the first x1 step after a code change reads up to 0.18 mV
       off at the input at ss_cold. olenta_cal waits 64 cycles before each window.
     - minor
     - Stated in doc/calibration.md, so that the wait is not shortened without
       registering TRIM to P1.
     - a note
   * - 26
     - The bias-slip fault is caught by the model bench's bias check, which voids the
       model, so no planted circuit fault moves a figure of the model.
     - minor
     - Open: a circuit slip that passes every bias check and moves the model's sndr or
       residual past its limit.
     - not yet covered
   * - 27
     - The plan gives 11.8 dB of sinc3 droop at 1 kHz for R = 512. The sinc3 gain there
       is -12.40 dB, and 1 kHz lies above that setting's Nyquist frequency of 976.6 Hz.
     - minor
     - doc/decimator.md and the datasheet give -12.40 dB and keep R = 512 for channels
       near DC. R = 256 stays the main setting.
     - ``dec_bench`` (words equal to the integer twin at every ratio, SNDR from the words
       at R = 256)
   * - 28
     - The offset deck skips one step after its input change. That covers the change only
       when it falls in a cycle of negative step: in a cycle of positive step it leaves
       about 5 uV in the next step too, and a recovery of 3 cycles read the isolation as
       0.018 mV at tt.
     - minor
     - The recovery stays even (2 cycles), which the deck states
       (doc/notes/ci-cpu-budget.md, "Third round").
     - ``offset`` rows at every corner and over the 30 samples
   * - 29
     - An RST_N release earlier in low CLK than 20 ns before the rising edge leaves Ci1
       charged at ss_cold, failing the 5 mV x1 row.
     - minor
     - Datasheet and README state the 20 ns release.
     - ``reset``, 20 ns release only
