# rs_ecrl_or2_1: measured figures

Written by `rotary sim report` (src/bench) from ngspice runs of a chain of four cells on the
extracted netlist with parasitics; the same figures are in the JSON beside this file. Every
output pair of every stage agrees with the spec's function of its input vector in every cycle at
every point below (38 cycles; the report is not written otherwise). The FO4 energy is the energy
bench's (src/bench/energy.rs, docs/energy.md), whose runs pass the same check.

| corner | temp (C) | amplitude (V) | crest_high_v (V) | low_margin_v (V) | swing_v (V) | track_margin_v (V) | energy FO1 (fJ/cycle) | energy FO4 (fJ/cycle) | pc_to_x (ns) |
|--------|---------:|--------------:|-----------------:|----------------:|------------:|-------------------:|----------------------:|----------------------:|-------------:|
| tt | -40 | 1.800 | 1.7998 | 0.1802 | 1.7999 | 0.1038 | 3.5156 | 6.0842 | 2.8716 |
| tt | 27 | 1.800 | 1.7999 | 0.1798 | 1.7996 | 0.1006 | 3.4838 | 5.9397 | 1.6278 |
| tt | 125 | 1.800 | 1.7999 | 0.1798 | 1.7996 | 0.0953 | 2.4237 | 4.1396 | 0.2650 |
| ss | -40 | 1.800 | 1.7997 | 0.1802 | 1.7998 | 0.1184 | 3.9150 | 6.6254 | 4.0286 |
| ss | 27 | 1.800 | 1.7997 | 0.1802 | 1.8000 | 0.1062 | 3.7225 | 6.1474 | 2.7958 |
| ss | 125 | 1.800 | 1.7999 | 0.1787 | 1.7986 | 0.1019 | 3.2082 | 5.2768 | 1.1649 |

## Definitions

- The bench: 4 copies of rs_ecrl_or2_1 in a chain, stage k on power-clock phase k, each phase its own source
  SIN(0.90 0.90 13560000 0 0 -90-90k) (a 73.746 ns period, 0 to 1.80 V), VPB DC 1.80 V (the clock peak).
  Stage k+1's A pair is stage k's X pair; every other input (A, B) of every stage is an ideal
  dual-rail signal on the phase before the stage's (P = bit * V_k-1, P_N = (1 - bit) * V_k-1 over
  each pulse of that phase). Their data are in tests/cases/sim/rs_ecrl_or2_1_chain.txt
  (src/bench/stimulus.rs): the middle stage (stage 2) sees whole periods of a de Bruijn
  sequence over its input vectors in its energy window (cycles 2 to 17, after 2 settling
  cycles), and every stage sees every ordered pair of input vectors somewhere in the 38 cycles.
  Every output pair (X) that drives no stage drives the A pair of a copy of the cell on the
  next phase whose other inputs are held (B=0: the values under which each output follows A),
  so that every cell drives one copy of itself. Each output pair of every stage is read at its
  crest in every cycle and compared with the spec's function of the stage's vector.
- The comparison load (spec [energy], the FO4 energy): the energy bench's own circuit, below under
  "Energy beside the kit and against ramp time" and in docs/energy.md.
- crest_high_v, low_margin_v: the levels of an output pair are read at the crest of its own phase
  (spec [swing], measured_at = "crest"): stage k at T/2 + kT/4 + nT in cycle n, where phase k is at
  its peak. crest_high_v is the lowest level of the high rail of the middle stage (stage 2: the
  cell driven by a cell, driving one copy of itself), over every output pair and every cycle (of P
  and P_N, whichever holds the 1). The other stages are judged by the same limits (the table
  below: the gate) but are not in these figures.
  The low rail's limit is crest low <= 0.1 x A = 0.180 V, where crest low is the highest level of
  the rail that holds the 0; low_margin_v = 0.180 V - crest low. The low level sits within a
  fraction of a mV of ground (listed under Levels), where a relative comparison says nothing, so
  its margin is the reported figure. Limit: crest_high_v >= 0.9 x A = 1.620 V.
- swing_v: crest_high_v - crest low.
- track_margin_v: from the crest to the end of hold (the 50 % falling crossing of the phase, its SDC
  falling edge, 3T/4 + kT/4 + nT) the high rail must track the clock: at every instant
  max(V(P), V(P_N)) >= 0.9 x V(PC_k). track_margin_v is the lowest value of
  max(V(P), V(P_N)) - 0.9 x V(PC_k) over that interval (its two ends and every time point of the
  transient in between, at most 300 ps apart), over every output pair of the middle stage and
  every cycle. Limit: >= 0 V. The three limits are checked as the figure ecrl-swing/rs_ecrl_or2_1 over
  every checked copy (UNMET.md lists it when a point misses).
- energy FO1 (energy_fo1_fj_per_cycle): the energy of one cell per power-clock cycle where it drives
  one copy of itself: the integral of v*i of the middle stage's own power-clock source plus its share
  of the bias source (the VPB source's integral divided by the 5 cells on it), over whole
  periods of the de Bruijn pattern after 2 settling cycles (cycles 2 to 17), divided by the
  16 cycles, on the sine 4-phase 13.56 MHz power-clock with VPB at the clock peak.
- energy FO4 (energy_fo4_fj_per_cycle): the energy bench's, under the comparison load on the sine
  clock, over the same cycles with the same data (below, and docs/energy.md).
- pc_to_x_ns: from the 50 % rising crossing of the power-clock to the 50 % rising crossing of X
  (50 % of the amplitude) at stage 2; the mean over the cycles of the energy window where
  X rises from low (its value changes from 0 to 1). Where X was already high the cycle before,
  it starts from the level it kept after recovery (about one pFET threshold) and reaches 50 %
  sooner; that mean is listed below (informative).

## Energy beside the kit and against ramp time

Measured by the energy bench (src/bench/energy.rs, `rotary sim energy`) to the definitions of
docs/energy.md, which the independent bench measures again; energy per power-clock cycle in fJ.

| corner | temp (C) | ours, FO4 (fJ/cycle) | kit cell | kit (fJ/cycle) | kit / ours |
|--------|---------:|---------------------:|----------|---------------:|-----------:|
| tt | -40 | 6.0842 | sky130_fd_sc_hd__or2_1 | 7.8207 | 1.2854 |
| tt | 27 | 5.9397 | sky130_fd_sc_hd__or2_1 | 7.9763 | 1.3429 |
| tt | 125 | 4.1396 | sky130_fd_sc_hd__or2_1 | 8.2473 | 1.9923 |
| ss | -40 | 6.6254 | sky130_fd_sc_hd__or2_1 | 8.0010 | 1.2076 |
| ss | 27 | 6.1474 | sky130_fd_sc_hd__or2_1 | 8.1376 | 1.3238 |
| ss | 125 | 5.2768 | sky130_fd_sc_hd__or2_1 | 8.3664 | 1.5855 |

- ours, FO4: rs_ecrl_or2_1 on phase 2, its first input pair driven by a copy of itself on phase 1
  (fed by ideal dual-rail signals with stage 1's data of tests/cases/sim/rs_ecrl_or2_1_chain.txt), its other
  inputs ideal signals with stage 2's data; each of its output pairs drives the first input pair of
  4 copies on phase 3, their other inputs held at B=0. The energy of its own power-clock source and its own VPB source
  (DC 1.80 V) over cycles 2 to 17 (from phase 2's trough to its trough), divided by the
  16 cycles, on the sine clock; its outputs agree with the spec's function at every crest.
- kit: the kit cell of the same function (spec [energy].kit_same_function), extracted from the kit's
  GDS in our style, on a DC supply of its own at 1.80 V; each input through the kit's inverter
  (sky130_fd_sc_hd__inv_1) on a supply of its own, fed with the same bits changing at phase 2's 50 % rising
  crossing; each output drives the first input of 4 copies of itself, their other inputs held at B=0. The energy of its
  supply over the same cycles; its outputs agree with the function 1 ns before each cycle's end.
- kit / ours: the kit's energy divided by ours at the same point. The gate is 1 and the target 1.5
  at tt 27 C (spec [energy].kit_energy_ratio_min and _target).

Against the power-clock's ramp time: ours under the comparison load at tt 27 C on a trapezoidal
clock, each phase rising from 0 to the amplitude in the ramp time centred on its 50 % rising
crossing and falling the same way (spec [energy].rise_time_sweep_ns). The change is from the row
above; spec [energy].ramp_test_load wants each step to lower the energy.

| ramp (ns) | ours, FO4 (fJ/cycle) | change (fJ/cycle) |
|----------:|---------------------:|------------------:|
| 0.1 | 25.1603 | - |
| 0.3 | 20.5910 | -4.5693 |
| 1.0 | 13.8103 | -6.7807 |
| 3.0 | 8.9962 | -4.8141 |
| 9.2 | 6.9079 | -2.0883 |
| 18.4 | 6.4172 | -0.4906 |

## Netlist and models

- tt -40 C: netlist build/pex/tt/rs_ecrl_or2_1.spice (Magic extraction with parasitic capacitance, style ngspice()); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section tt
- tt 27 C: netlist build/pex/tt/rs_ecrl_or2_1.spice (Magic extraction with parasitic capacitance, style ngspice()); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section tt
- tt 125 C: netlist build/pex/tt/rs_ecrl_or2_1.spice (Magic extraction with parasitic capacitance, style ngspice()); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section tt
- ss -40 C: netlist build/pex/ss/rs_ecrl_or2_1.spice (Magic extraction with parasitic capacitance, style ngspice(hrhc)); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section ss
- ss 27 C: netlist build/pex/ss/rs_ecrl_or2_1.spice (Magic extraction with parasitic capacitance, style ngspice(hrhc)); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section ss
- ss 125 C: netlist build/pex/ss/rs_ecrl_or2_1.spice (Magic extraction with parasitic capacitance, style ngspice(hrhc)); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section ss

## Swing against spec [swing]

Margins in V (>= 0 is met) over every checked copy (the four stages, and the comparison load's copy
where the run holds it): high = the lowest high rail - 1.620 V, low = 0.180 V - the highest low rail,
track = the lowest tracking margin.

| corner | temp (C) | high (V) | low (V) | track (V) | verdict |
|--------|---------:|---------:|--------:|----------:|---------|
| tt | -40 | 0.1798 | 0.1801 | 0.1035 | met |
| tt | 27 | 0.1799 | 0.1796 | 0.0997 | met |
| tt | 125 | 0.1799 | 0.1797 | 0.0953 | met |
| ss | -40 | 0.1797 | 0.1801 | 0.1159 | met |
| ss | 27 | 0.1797 | 0.1801 | 0.1054 | met |
| ss | 125 | 0.1799 | 0.1787 | 0.1017 | met |

## Levels (informative)

The highest low rail at the crest (in mV), the rails over every stage and cycle at the end of hold
(the phase's 50 % falling crossing, where the phase itself is at half the amplitude), and the parts
of the FO1 energy.

| corner | temp (C) | crest: highest low (mV) | end of hold: lowest high (V) | highest low (V) | PC source (fJ/cycle) | VPB share (fJ/cycle) | pc_to_x after a high cycle (ns) |
|--------|---------:|------:|------:|------:|------:|------:|------:|
| tt | -40 | -0.07 | 0.9135 | -0.0044 | 3.5255 | -0.0099 | 1.6986 |
| tt | 27 | 0.37 | 0.9097 | -0.0223 | 3.4914 | -0.0075 | 0.8374 |
| tt | 125 | 0.31 | 0.9053 | -0.0654 | 2.4247 | -0.0011 | 0.2043 |
| ss | -40 | -0.13 | 0.9271 | -0.0026 | 3.9259 | -0.0109 | 2.1881 |
| ss | 27 | -0.07 | 0.9157 | -0.0163 | 3.7314 | -0.0089 | 1.5967 |
| ss | 125 | 1.34 | 0.9117 | -0.0643 | 3.2105 | -0.0023 | 0.5615 |

Energy of the middle stage's power-clock source in each cycle of the window (fJ), under the input
vector it holds (A, B, as bits in that order; cycles 2 to 17): the cell loses little while its
outputs repeat and most of its energy when they change.

| cycle | inputs | tt -40 C | tt 27 C | tt 125 C | ss -40 C | ss 27 C | ss 125 C |
|------:|-------:|------:|------:|------:|------:|------:|------:|
| 2 | 10 | 8.100 | 6.540 | 4.301 | 8.986 | 7.356 | 5.528 |
| 3 | 00 | 6.547 | 8.335 | 6.076 | 7.711 | 8.046 | 7.992 |
| 4 | 01 | 6.013 | 5.172 | 3.836 | 7.793 | 6.650 | 5.299 |
| 5 | 00 | 14.757 | 12.839 | 6.420 | 14.990 | 13.745 | 9.633 |
| 6 | 11 | 7.833 | 6.974 | 4.318 | 8.254 | 7.126 | 5.564 |
| 7 | 10 | 0.469 | 0.588 | 0.658 | 0.587 | 0.705 | 0.810 |
| 8 | 10 | 0.506 | 0.554 | 0.735 | 0.664 | 0.692 | 0.816 |
| 9 | 01 | 0.787 | 1.008 | 1.136 | 0.835 | 1.111 | 1.293 |
| 10 | 10 | 0.902 | 0.871 | 0.877 | 1.049 | 1.020 | 1.003 |
| 11 | 11 | 0.422 | 0.481 | 0.635 | 0.570 | 0.634 | 0.736 |
| 12 | 01 | 0.785 | 0.952 | 1.065 | 0.847 | 1.071 | 1.207 |
| 13 | 01 | 0.704 | 0.733 | 0.871 | 0.820 | 0.869 | 0.924 |
| 14 | 11 | 0.754 | 0.721 | 0.673 | 0.869 | 0.862 | 0.825 |
| 15 | 11 | 0.463 | 0.468 | 0.629 | 0.646 | 0.635 | 0.729 |
| 16 | 00 | 6.358 | 8.633 | 5.528 | 6.970 | 7.958 | 7.786 |
| 17 | 00 | 1.010 | 0.995 | 1.038 | 1.225 | 1.222 | 1.224 |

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
| A | input | 0.44887 | 0.83445 |
| A_N | input | 0.46384 | 0.73323 |
| B | input | 0.86701 | 1.23442 |
| B_N | input | 0.81810 | 1.05153 |
| X | output | 1.27433 | 1.92887 |
| X_N | output | 1.49056 | 2.04387 |

| pair | coupling (fF) |
|------|--------------:|
| A / A_N | 0.02581 |
| B / B_N | 0.05178 |
| X / X_N | 0.20390 |
