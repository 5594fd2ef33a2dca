# rs_ecrl_or2_1: measured figures

## Layout parasitics

Written by `rotary sim parasitics` (src/bench/parasitics.rs) from build/gds/rs_ecrl_or2_1.gds (its prBoundary, 235/4) and the
extraction with parasitic capacitance at tt, build/pex/tt/rs_ecrl_or2_1.spice (Magic, cthresh 0). The capacitances are
the extraction's C elements, the wiring alone: the transistors' own capacitances are in their models.
To ground: the C elements between the net and VGND, VSUBS, 0. Total: between the net and every other node
(ground, the other signals, PC, VPB). Coupling: between the two rails of a dual-rail pair. The
independent bench (src/indep/layout.rs) finds each figure again by simulation.

Area: 27.9752 um2 (3.740 x 7.480 um).

| net | role | to ground (fF) | total (fF) |
|-----|------|---------------:|-----------:|
| A | input | 0.27442 | 0.70138 |
| A_N | input | 0.30020 | 0.65158 |
| B | input | 0.44556 | 0.98962 |
| B_N | input | 0.43611 | 0.83177 |
| X | output | 0.52292 | 1.48457 |
| X_N | output | 0.62911 | 1.43417 |

| pair | coupling (fF) |
|------|--------------:|
| A / A_N | 0.03269 |
| B / B_N | 0.12948 |
| X / X_N | 0.35491 |
