# rs_ecrl_buf_1: measured figures

Written by `rotary sim report` (src/bench) from ngspice runs of a chain of four cells on the
extracted netlist with parasitics; the same figures are in the JSON beside this file.

| corner | temp (C) | amplitude (V) | crest_high_v (V) | low_margin_v (V) | swing_v (V) | track_margin_v (V) | energy (fJ/cycle) | pc_to_x (ns) |
|--------|---------:|--------------:|-----------------:|----------------:|------------:|-------------------:|------------------:|-------------:|
| tt | -40 | 1.800 | 1.7998 | 0.1800 | 1.7998 | 0.0987 | 10.4837 | 2.7444 |
| tt | 27 | 1.800 | 1.8000 | 0.1794 | 1.7994 | 0.0966 | 8.2797 | 1.5311 |
| tt | 125 | 1.800 | 1.8000 | 0.1800 | 1.8000 | 0.0953 | 2.9926 | 0.1865 |
| ss | -40 | 1.800 | 1.7997 | 0.1801 | 1.7998 | 0.1069 | 8.4733 | 3.8337 |
| ss | 27 | 1.800 | 1.7999 | 0.1799 | 1.7997 | 0.1010 | 10.0014 | 2.6562 |
| ss | 125 | 1.800 | 1.8000 | 0.1784 | 1.7984 | 0.0981 | 4.3377 | 0.9906 |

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
| tt | -40 | 0.1798 | 0.1800 | 0.0987 | met |
| tt | 27 | 0.1800 | 0.1794 | 0.0966 | met |
| tt | 125 | 0.1800 | 0.1800 | 0.0953 | met |
| ss | -40 | 0.1797 | 0.1801 | 0.1069 | met |
| ss | 27 | 0.1799 | 0.1799 | 0.1010 | met |
| ss | 125 | 0.1800 | 0.1784 | 0.0981 | met |

## Levels (informative)

The highest low rail at the crest (in mV), the rails over every stage and cycle at the end of hold
(the phase's 50 % falling crossing, where the phase itself is at half the amplitude), and the parts
of the energy.

| corner | temp (C) | crest: highest low (mV) | end of hold: lowest high (V) | highest low (V) | PC source (fJ/cycle) | VPB share (fJ/cycle) | pc_to_x after a high cycle (ns) |
|--------|---------:|------:|------:|------:|------:|------:|------:|
| tt | -40 | 0.00 | 0.9087 | -0.0045 | 10.5118 | -0.0281 | 1.4822 |
| tt | 27 | 0.60 | 0.9066 | -0.0283 | 8.3064 | -0.0266 | 0.6461 |
| tt | 125 | -0.01 | 0.9053 | -0.1028 | 3.0029 | -0.0103 | 0.1669 |
| ss | -40 | -0.06 | 0.9169 | -0.0028 | 8.5007 | -0.0275 | 1.9283 |
| ss | 27 | 0.14 | 0.9110 | -0.0217 | 10.0305 | -0.0292 | 1.3577 |
| ss | 125 | 1.55 | 0.9081 | -0.0966 | 4.3537 | -0.0160 | 0.4053 |

Energy of the middle stage's power-clock source in each cycle of the window (fJ), with the bit it
holds (cycles 2 to 9): the cell loses little while its data repeats and most of its energy
when the data changes.

| corner | temp (C) | 2: 1 | 3: 1 | 4: 0 | 5: 0 | 6: 1 | 7: 1 | 8: 0 | 9: 0 |
|--------|---------:|------:|------:|------:|------:|------:|------:|------:|------:|
| tt | -40 | 12.616 | 0.358 | 28.730 | 0.294 | 12.617 | 0.358 | 28.730 | 0.391 |
| tt | 27 | 14.343 | 0.449 | 18.039 | 0.366 | 14.343 | 0.449 | 18.039 | 0.422 |
| tt | 125 | 4.954 | 0.704 | 5.774 | 0.618 | 4.954 | 0.704 | 5.774 | 0.542 |
| ss | -40 | 9.676 | 0.438 | 23.466 | 0.373 | 9.681 | 0.438 | 23.466 | 0.468 |
| ss | 27 | 13.238 | 0.505 | 25.927 | 0.396 | 13.238 | 0.505 | 25.927 | 0.509 |
| ss | 125 | 7.297 | 0.707 | 8.820 | 0.592 | 7.297 | 0.707 | 8.820 | 0.589 |

## Layout parasitics

Written by `rotary sim parasitics` (src/bench/parasitics.rs) from build/gds/rs_ecrl_buf_1.gds (its prBoundary, 235/4) and the
extraction with parasitic capacitance at tt, build/pex/tt/rs_ecrl_buf_1.spice (Magic, cthresh 0). The capacitances are
the extraction's C elements, the wiring alone: the transistors' own capacitances are in their models.
To ground: the C elements between the net and VGND, VSUBS, 0. Total: between the net and every other node
(ground, the other signals, PC, VPB). Coupling: between the two rails of a dual-rail pair. The
independent bench (src/indep/layout.rs) finds each figure again by simulation.

Area: 19.4208 um2 (2.380 x 8.160 um).

| net | role | to ground (fF) | total (fF) |
|-----|------|---------------:|-----------:|
| A | input | 0.26575 | 0.68796 |
| A_N | input | 0.29420 | 0.58540 |
| X | output | 0.79942 | 1.56497 |
| X_N | output | 0.82077 | 1.40146 |

| pair | coupling (fF) |
|------|--------------:|
| A / A_N | 0.15328 |
| X / X_N | 0.40167 |
