# rs_ecrl_or2_1: measured figures

## Layout parasitics

Written by `rotary sim parasitics` (src/bench/parasitics.rs) from build/gds/rs_ecrl_or2_1.gds (its prBoundary, 235/4) and the
extraction with parasitic capacitance at tt, build/pex/tt/rs_ecrl_or2_1.spice (Magic, cthresh 0). The capacitances are
the extraction's C elements, the wiring alone: the transistors' own capacitances are in their models.
To ground: the C elements between the net and VGND, VSUBS, 0. Total: between the net and every other node
(ground, the other signals, PC, VPB). Coupling: between the two rails of a dual-rail pair. The
independent bench (src/indep/layout.rs) finds each figure again by simulation.

Area: 30.5184 um2 (3.740 x 8.160 um).

| net | role | to ground (fF) | total (fF) |
|-----|------|---------------:|-----------:|
| A | input | 0.27963 | 0.69658 |
| A_N | input | 0.30627 | 0.61888 |
| B | input | 0.49459 | 0.94682 |
| B_N | input | 0.47993 | 0.86917 |
| X | output | 0.57279 | 1.53537 |
| X_N | output | 0.65126 | 1.37901 |

| pair | coupling (fF) |
|------|--------------:|
| A / A_N | 0.03269 |
| B / B_N | 0.13470 |
| X / X_N | 0.35676 |
