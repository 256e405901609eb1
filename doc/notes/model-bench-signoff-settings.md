# Model block runs off the sign-off settings

The model and dc benches run their block decks and whole-modulator decks through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST. Up to commit 0d54f31 they also wrote a .spiceinit
into each run folder that held only the source path. ngspice reads a .spiceinit in its
working folder in place of the one in SPICE_USERINIT_DIR, where sign-off keeps its own
(num_threads=1, ng_nomodcheck, norefvalue, numdgt=10, ngbehavior=hsa and the source path),
so these runs went without the kit's hsa behaviour.

At ss_cold the model's copy of ota2_loop then put O2 48 mV below VCM and read an OTA2 gain
of 73.77 dB, 4876, where the deck run by sign-off reads 61.61 dB. The bias check of
ota2_loop failed in both phases, and the model bench counted the failure
(bias_checks_failed = 2) and went on (`signoff sim signoff/olenta.toml model --corner
ss_cold` at commit 0d54f31).

Fix, at commit ec3a2ec: the benches write no .spiceinit, remove a stale one, and stop with
an error unless SPICE_USERINIT_DIR holds one, so ngspice reads the sign-off file. A failed
bias check in any block run stops the dc bench with a non-zero exit and the check's line
in the log. The model bench prints the check's line and bias_checks_failed = 1 and no other
figure (commit fbe6d6a), so its model_bias row fails by value and its sndr and residual
rows are left unmeasured; the planted fault bias_cascode_diode_short is caught there. model_ota1_dc gained the O1
common-mode and supply-current checks of the loop and noise benches.

| ss_cold | `signoff sim ... ota2_loop` and `... ota1_loop` | Model bench block run, commit a17bdbc | Model bench block run, commit 0d54f31 |
|---|---|---|---|
| O2 CM - VCM, P1 and P2 | -0.072 mV | -0.072 mV | -48.0 mV |
| OTA2 gain, P1 / P2 | 61.6081 / 61.6066 dB | 61.6081 / 61.6066 dB | 73.7672 / 73.7614 dB |
| OTA2 margin, P2 | 86.6591 deg | 86.6591 deg | 82.1603 deg |
| O1 CM - VCM, OTA1 loop | 4.809 mV | 4.809 mV | |
| OTA1 P2 loop gain, unity gain | 61.4656 dB, 15.786 MHz | 61.4656 dB, 15.786 MHz | 61.4866 dB, 15.780 MHz |
| OTA1 margin, worse phase | 75.5515 deg | 75.5515 deg | |

The sign-off column is from `signoff sim signoff/olenta.toml ota2_loop --corner ss_cold`
and `... ota1_loop --corner ss_cold` at commit a17bdbc, and the model bench columns from
`signoff sim signoff/olenta.toml model --corner ss_cold` at each commit. Every figure of
the two decks is the same inside the model bench as in sign-off's own run.
