# rs_ecrl_buf_1: measured figures

Written by `rotary sim report` (src/bench) from ngspice runs of a chain of four cells on the
extracted netlist with parasitics; the same figures are in the JSON beside this file.

| corner | temp (C) | amplitude (V) | crest_high_v (V) | low_margin_v (V) | swing_v (V) | track_margin_v (V) | energy (fJ/cycle) | pc_to_x (ns) |
|--------|---------:|--------------:|-----------------:|----------------:|------------:|-------------------:|------------------:|-------------:|
| tt | -40 | 1.800 | 1.7999 | 0.1799 | 1.7998 | 0.0981 | 7.5803 | 2.5936 |
| tt | 27 | 1.800 | 1.8000 | 0.1791 | 1.7991 | 0.0961 | 6.8251 | 1.3759 |
| tt | 125 | 1.800 | 1.8000 | 0.1800 | 1.8000 | 0.0949 | 2.5169 | 0.1521 |
| ss | -40 | 1.800 | 1.7997 | 0.1800 | 1.7997 | 0.1056 | 6.0677 | 3.6612 |
| ss | 27 | 1.800 | 1.7999 | 0.1797 | 1.7996 | 0.1001 | 7.6388 | 2.4643 |
| ss | 125 | 1.800 | 1.8000 | 0.1781 | 1.7981 | 0.0974 | 3.5499 | 0.8170 |

## Definitions

- The bench: 4 copies of rs_ecrl_buf_1 in a chain, stage k on power-clock phase k, each phase its own source
  SIN(0.90 0.90 13560000 0 0 -90-90k) (a 73.746 ns period, 0 to 1.80 V), a 5th copy loading stage 3 so that
  every cell drives one copy of itself, VPB DC 1.80 V (the clock peak). The input is an ideal phase-3
  dual-rail signal: A = bit * V_3, A_N = (1 - bit) * V_3 over each V_3 pulse, bits from
  tests/cases/sim/chain_bits.txt (two settling cycles, two periods of the de Bruijn pattern 0011,
  then fixed-seed random bits).
- crest_high_v, low_margin_v: the levels of an output pair are read at the crest of its own phase
  (spec [swing], measured_at = "crest"): stage k at T/2 + kT/4 + nT in cycle n, where phase k is at
  its peak. crest_high_v is the lowest level of the high rail, over all four stages and every cycle
  (of X and X_N, whichever holds the 1). The low rail's limit is crest low <= 0.1 x A = 0.180 V, where
  crest low is the highest level of the rail that holds the 0; low_margin_v = 0.180 V - crest low. The
  low level sits within a fraction of a mV of ground (listed under Levels), where a relative
  comparison says nothing, so its margin is the reported figure. Limit: crest_high_v >= 0.9 x A =
  1.620 V.
- swing_v: crest_high_v - crest low.
- track_margin_v: from the crest to the end of hold (the 50 % falling crossing of the phase, its SDC
  falling edge, 3T/4 + kT/4 + nT) the high rail must track the clock: at every instant
  max(V(X), V(X_N)) >= 0.9 x V(PC_k). track_margin_v is the lowest value of
  max(V(X), V(X_N)) - 0.9 x V(PC_k) over that interval (its two ends and every time point of the
  transient in between, at most 20 ps apart), over all four stages and every cycle. Limit: >= 0 V.
  The three limits are checked as the figure ecrl-swing/rs_ecrl_buf_1 (UNMET.md lists it when a point misses).
- energy_fj_per_cycle: the energy of one cell per power-clock cycle in the chain where each cell
  drives one copy of itself: the integral of v*i of its own power-clock source plus its share of
  the bias source (the VPB source's integral divided by the 5 cells on it), over whole
  periods of the de Bruijn data pattern (0011 for one input) after 2 settling cycles, on the sine
  4-phase 13.56 MHz power-clock with VPB at the clock peak; measured on stage 2 (a middle
  stage), over its cycles 2 to 10 (two pattern periods), divided by 8.
- pc_to_x_ns: from the 50 % rising crossing of the power-clock to the 50 % rising crossing of X
  (50 % of the amplitude) at stage 2, which drives one copy of itself; the mean over the
  cycles of the energy window where X rises from low (its data changes from 0 to 1). Where X
  was already high the cycle before, it starts from the level it kept after recovery (about one
  pFET threshold) and reaches 50 % sooner; that mean is listed below (informative).

## Netlist and models

- tt -40 C: netlist build/pex/tt/rs_ecrl_buf_1.spice (Magic extraction with parasitic capacitance, style ngspice()); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section tt
- tt 27 C: netlist build/pex/tt/rs_ecrl_buf_1.spice (Magic extraction with parasitic capacitance, style ngspice()); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section tt
- tt 125 C: netlist build/pex/tt/rs_ecrl_buf_1.spice (Magic extraction with parasitic capacitance, style ngspice()); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section tt
- ss -40 C: netlist build/pex/ss/rs_ecrl_buf_1.spice (Magic extraction with parasitic capacitance, style ngspice(hrhc)); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section ss
- ss 27 C: netlist build/pex/ss/rs_ecrl_buf_1.spice (Magic extraction with parasitic capacitance, style ngspice(hrhc)); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section ss
- ss 125 C: netlist build/pex/ss/rs_ecrl_buf_1.spice (Magic extraction with parasitic capacitance, style ngspice(hrhc)); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section ss

## Swing against spec [swing]

Margins in V (>= 0 is met): high = crest_high_v - 1.620 V, low = low_margin_v (0.180 V - the highest low rail),
track = track_margin_v.

| corner | temp (C) | high (V) | low (V) | track (V) | verdict |
|--------|---------:|---------:|--------:|----------:|---------|
| tt | -40 | 0.1799 | 0.1799 | 0.0981 | met |
| tt | 27 | 0.1800 | 0.1791 | 0.0961 | met |
| tt | 125 | 0.1800 | 0.1800 | 0.0949 | met |
| ss | -40 | 0.1797 | 0.1800 | 0.1056 | met |
| ss | 27 | 0.1799 | 0.1797 | 0.1001 | met |
| ss | 125 | 0.1800 | 0.1781 | 0.0974 | met |

## Levels (informative)

The highest low rail at the crest (in mV), the rails over every stage and cycle at the end of hold
(the phase's 50 % falling crossing, where the phase itself is at half the amplitude), and the parts
of the energy.

| corner | temp (C) | crest: highest low (mV) | end of hold: lowest high (V) | highest low (V) | PC source (fJ/cycle) | VPB share (fJ/cycle) | pc_to_x after a high cycle (ns) |
|--------|---------:|------:|------:|------:|------:|------:|------:|
| tt | -40 | 0.05 | 0.9081 | -0.0042 | 7.6073 | -0.0270 | 1.4012 |
| tt | 27 | 0.92 | 0.9061 | -0.0281 | 6.8499 | -0.0248 | 0.5658 |
| tt | 125 | -0.01 | 0.9049 | -0.1018 | 2.5256 | -0.0087 | 0.1467 |
| ss | -40 | -0.05 | 0.9156 | -0.0026 | 6.0944 | -0.0267 | 1.8477 |
| ss | 27 | 0.33 | 0.9101 | -0.0213 | 7.6665 | -0.0276 | 1.2588 |
| ss | 125 | 1.91 | 0.9074 | -0.0974 | 3.5623 | -0.0124 | 0.3349 |

Energy of the middle stage's power-clock source in each cycle of the window (fJ), with the bit it
holds (cycles 2 to 9): the cell loses little while its data repeats and most of its energy
when the data changes.

| corner | temp (C) | 2: 1 | 3: 1 | 4: 0 | 5: 0 | 6: 1 | 7: 1 | 8: 0 | 9: 0 |
|--------|---------:|------:|------:|------:|------:|------:|------:|------:|------:|
| tt | -40 | 8.402 | 0.337 | 21.403 | 0.227 | 8.403 | 0.337 | 21.403 | 0.346 |
| tt | 27 | 10.371 | 0.407 | 16.289 | 0.296 | 10.371 | 0.407 | 16.289 | 0.369 |
| tt | 125 | 3.810 | 0.614 | 5.176 | 0.526 | 3.810 | 0.614 | 5.176 | 0.476 |
| ss | -40 | 6.760 | 0.408 | 16.854 | 0.298 | 6.764 | 0.408 | 16.854 | 0.409 |
| ss | 27 | 9.176 | 0.458 | 20.654 | 0.314 | 9.176 | 0.458 | 20.654 | 0.440 |
| ss | 125 | 5.413 | 0.618 | 7.718 | 0.496 | 5.413 | 0.618 | 7.718 | 0.506 |

## Layout parasitics

Written by `rotary sim parasitics` (src/bench/parasitics.rs) from build/gds/rs_ecrl_buf_1.gds (its prBoundary, 235/4) and the
extraction with parasitic capacitance at tt, build/pex/tt/rs_ecrl_buf_1.spice (Magic, cthresh 0). The capacitances are
the extraction's C elements, the wiring alone: the transistors' own capacitances are in their models.
To ground: the C elements between the net and VGND, VSUBS, 0. Total: between the net and every other node
(ground, the other signals, PC, VPB). Coupling: between the two rails of a dual-rail pair. The
independent bench (src/indep/layout.rs) finds each figure again by simulation.

Area: 17.8024 um2 (2.380 x 7.480 um).

| net | role | to ground (fF) | total (fF) |
|-----|------|---------------:|-----------:|
| A | input | 0.27226 | 0.58950 |
| A_N | input | 0.35557 | 0.59182 |
| X | output | 0.50931 | 1.22991 |
| X_N | output | 0.58487 | 1.02822 |

| pair | coupling (fF) |
|------|--------------:|
| A / A_N | 0.06830 |
| X / X_N | 0.28437 |
