# rs_ecrl_and2_1: measured figures

## Layout parasitics

Written by `rotary sim parasitics` (src/bench/parasitics.rs) from build/gds/rs_ecrl_and2_1.gds (its prBoundary, 235/4) and the
extraction with parasitic capacitance at tt, build/pex/tt/rs_ecrl_and2_1.spice (Magic, cthresh 0). The capacitances are
the extraction's C elements, the wiring alone: the transistors' own capacitances are in their models.
To ground: the C elements between the net and VGND, VSUBS, 0. Total: between the net and every other node
(ground, the other signals, PC, VPB). Coupling: between the two rails of a dual-rail pair. The
independent bench (src/indep/layout.rs) finds each figure again by simulation.

Area: 27.9752 um2 (3.740 x 7.480 um).

| net | role | to ground (fF) | total (fF) |
|-----|------|---------------:|-----------:|
| A | input | 0.24279 | 0.43366 |
| A_N | input | 0.28829 | 0.81612 |
| B | input | 0.34446 | 0.78911 |
| B_N | input | 0.52461 | 0.98060 |
| X | output | 0.59419 | 1.27141 |
| X_N | output | 0.64068 | 1.64011 |

| pair | coupling (fF) |
|------|--------------:|
| A / A_N | 0.06595 |
| B / B_N | 0.11256 |
| X / X_N | 0.28164 |
