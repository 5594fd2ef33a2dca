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
| A | input | 0.47565 | 0.99709 |
| A_N | input | 0.53590 | 1.46547 |
| B | input | 0.32787 | 1.28529 |
| B_N | input | 0.49178 | 1.38944 |
| X | output | 0.70303 | 1.83374 |
| X_N | output | 0.75991 | 2.02537 |

| pair | coupling (fF) |
|------|--------------:|
| A / A_N | 0.24464 |
| B / B_N | 0.10073 |
| X / X_N | 0.28621 |
