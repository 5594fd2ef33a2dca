# rs_ecrl_fa_1: measured figures

## Layout parasitics

Written by `rotary sim parasitics` (src/bench/parasitics.rs) from build/gds/rs_ecrl_fa_1.gds (its prBoundary, 235/4) and the
extraction with parasitic capacitance at tt, build/pex/tt/rs_ecrl_fa_1.spice (Magic, cthresh 0). The capacitances are
the extraction's C elements, the wiring alone: the transistors' own capacitances are in their models.
To ground: the C elements between the net and VGND, VSUBS, 0. Total: between the net and every other node
(ground, the other signals, PC, VPB). Coupling: between the two rails of a dual-rail pair. The
independent bench (src/indep/layout.rs) finds each figure again by simulation.

Area: 139.8760 um2 (18.700 x 7.480 um).

| net | role | to ground (fF) | total (fF) |
|-----|------|---------------:|-----------:|
| A | input | 0.82735 | 4.20149 |
| A_N | input | 1.07488 | 3.84964 |
| B | input | 1.34414 | 4.62402 |
| B_N | input | 1.57893 | 5.10420 |
| CI | input | 0.98991 | 2.98556 |
| CI_N | input | 1.34763 | 3.74185 |
| S | output | 0.97113 | 4.59413 |
| S_N | output | 0.51106 | 4.03701 |
| CO | output | 0.78681 | 2.85434 |
| CO_N | output | 0.71969 | 3.07789 |

| pair | coupling (fF) |
|------|--------------:|
| A / A_N | 0.43487 |
| B / B_N | 0.46411 |
| CI / CI_N | 0.09555 |
| S / S_N | 0.32036 |
| CO / CO_N | 0.66048 |
