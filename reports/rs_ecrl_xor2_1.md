# rs_ecrl_xor2_1: measured figures

## Layout parasitics

Written by `rotary sim parasitics` (src/bench/parasitics.rs) from build/gds/rs_ecrl_xor2_1.gds (its prBoundary, 235/4) and the
extraction with parasitic capacitance at tt, build/pex/tt/rs_ecrl_xor2_1.spice (Magic, cthresh 0). The capacitances are
the extraction's C elements, the wiring alone: the transistors' own capacitances are in their models.
To ground: the C elements between the net and VGND, VSUBS, 0. Total: between the net and every other node
(ground, the other signals, PC, VPB). Coupling: between the two rails of a dual-rail pair. The
independent bench (src/indep/layout.rs) finds each figure again by simulation.

Area: 43.2344 um2 (5.780 x 7.480 um).

| net | role | to ground (fF) | total (fF) |
|-----|------|---------------:|-----------:|
| A | input | 0.43280 | 0.93964 |
| A_N | input | 0.49158 | 1.26088 |
| B | input | 0.37092 | 1.22771 |
| B_N | input | 0.48875 | 1.44766 |
| X | output | 0.66642 | 1.86623 |
| X_N | output | 0.69716 | 2.03327 |

| pair | coupling (fF) |
|------|--------------:|
| A / A_N | 0.25788 |
| B / B_N | 0.30249 |
| X / X_N | 0.31023 |
