# rs_ecrl_xor2_1: measured figures

Written by `rotary sim report` (src/bench) from ngspice runs of a chain of four cells on the
extracted netlist with parasitics; the same figures are in the JSON beside this file. Every
output pair of every stage agrees with the spec's function of its input vector in every cycle at
every point below (18 cycles; the report is not written otherwise). The FO4 energy is the energy
bench's (src/bench/energy.rs, docs/energy.md), whose runs pass the same check.

| corner | temp (C) | amplitude (V) | crest_high_v (V) | low_margin_v (V) | swing_v (V) | track_margin_v (V) | energy FO1 (fJ/cycle) | energy FO4 (fJ/cycle) | pc_to_x (ns) |
|--------|---------:|--------------:|-----------------:|----------------:|------------:|-------------------:|----------------------:|----------------------:|-------------:|
| tt | -40 | 1.800 | 1.7997 | 0.1810 | 1.8007 | 0.1083 | 5.2938 | 9.9870 | 3.2879 |
| tt | 27 | 1.800 | 1.8001 | 0.1801 | 1.8002 | 0.1017 | 4.8978 | 9.1001 | 2.0720 |
| tt | 125 | 1.800 | 1.8002 | 0.1778 | 1.7980 | 0.0970 | 4.0865 | 7.1523 | 0.6176 |
| ss | -40 | 1.800 | 1.7995 | 0.1821 | 1.8016 | 0.1213 | 6.7040 | 12.3768 | 4.4592 |
| ss | 27 | 1.800 | 1.7996 | 0.1816 | 1.8012 | 0.1119 | 6.0419 | 10.9864 | 3.2581 |
| ss | 125 | 1.800 | 1.8003 | 0.1792 | 1.7996 | 0.1040 | 5.3315 | 9.4661 | 1.6601 |

## Definitions

- The bench: 4 copies of rs_ecrl_xor2_1 in a chain, stage k on power-clock phase k, each phase its own source
  SIN(0.90 0.90 13560000 0 0 -90-90k) (a 73.746 ns period, 0 to 1.80 V), VPB DC 1.80 V (the clock peak).
  Stage k+1's A pair is stage k's X pair; every other input (A, B) of every stage is an ideal
  dual-rail signal on the phase before the stage's (P = bit * V_k-1, P_N = (1 - bit) * V_k-1 over
  each pulse of that phase). Their data are in tests/cases/sim/rs_ecrl_xor2_1_chain.txt
  (src/bench/stimulus.rs): the middle stage (stage 2) sees whole periods of a de Bruijn
  sequence over its input vectors in its energy window (cycles 2 to 17, after 2 settling
  cycles), and every stage sees every ordered pair of input vectors somewhere in the 18 cycles.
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
  every cycle. Limit: >= 0 V. The three limits are checked as the figure ecrl-swing/rs_ecrl_xor2_1 over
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
| tt | -40 | 9.9870 | sky130_fd_sc_hd__xor2_1 | 21.2086 | 2.1236 |
| tt | 27 | 9.1001 | sky130_fd_sc_hd__xor2_1 | 21.9228 | 2.4091 |
| tt | 125 | 7.1523 | sky130_fd_sc_hd__xor2_1 | 23.0155 | 3.2179 |
| ss | -40 | 12.3768 | sky130_fd_sc_hd__xor2_1 | 21.7096 | 1.7541 |
| ss | 27 | 10.9864 | sky130_fd_sc_hd__xor2_1 | 22.3897 | 2.0379 |
| ss | 125 | 9.4661 | sky130_fd_sc_hd__xor2_1 | 23.4091 | 2.4729 |

- ours, FO4: rs_ecrl_xor2_1 on phase 2, its first input pair driven by a copy of itself on phase 1
  (fed by ideal dual-rail signals with stage 1's data of tests/cases/sim/rs_ecrl_xor2_1_chain.txt), its other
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
| 0.1 | 42.9353 | - |
| 0.3 | 37.0598 | -5.8755 |
| 1.0 | 26.8534 | -10.2064 |
| 3.0 | 17.0628 | -9.7907 |
| 9.2 | 11.5723 | -5.4905 |
| 18.4 | 9.7938 | -1.7785 |

## Netlist and models

- tt -40 C: netlist build/pex/tt/rs_ecrl_xor2_1.spice (Magic extraction with parasitic capacitance, style ngspice()); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section tt
- tt 27 C: netlist build/pex/tt/rs_ecrl_xor2_1.spice (Magic extraction with parasitic capacitance, style ngspice()); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section tt
- tt 125 C: netlist build/pex/tt/rs_ecrl_xor2_1.spice (Magic extraction with parasitic capacitance, style ngspice()); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section tt
- ss -40 C: netlist build/pex/ss/rs_ecrl_xor2_1.spice (Magic extraction with parasitic capacitance, style ngspice(hrhc)); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section ss
- ss 27 C: netlist build/pex/ss/rs_ecrl_xor2_1.spice (Magic extraction with parasitic capacitance, style ngspice(hrhc)); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section ss
- ss 125 C: netlist build/pex/ss/rs_ecrl_xor2_1.spice (Magic extraction with parasitic capacitance, style ngspice(hrhc)); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section ss

## Swing against spec [swing]

Margins in V (>= 0 is met) over every checked copy (the four stages, and the comparison load's copy
where the run holds it): high = the lowest high rail - 1.620 V, low = 0.180 V - the highest low rail,
track = the lowest tracking margin.

| corner | temp (C) | high (V) | low (V) | track (V) | verdict |
|--------|---------:|---------:|--------:|----------:|---------|
| tt | -40 | 0.1797 | 0.1810 | 0.1035 | met |
| tt | 27 | 0.1801 | 0.1801 | 0.1007 | met |
| tt | 125 | 0.1801 | 0.1777 | 0.0970 | met |
| ss | -40 | 0.1795 | 0.1821 | 0.1189 | met |
| ss | 27 | 0.1796 | 0.1816 | 0.1094 | met |
| ss | 125 | 0.1803 | 0.1791 | 0.1020 | met |

## Levels (informative)

The highest low rail at the crest (in mV), the rails over every stage and cycle at the end of hold
(the phase's 50 % falling crossing, where the phase itself is at half the amplitude), and the parts
of the FO1 energy.

| corner | temp (C) | crest: highest low (mV) | end of hold: lowest high (V) | highest low (V) | PC source (fJ/cycle) | VPB share (fJ/cycle) | pc_to_x after a high cycle (ns) |
|--------|---------:|------:|------:|------:|------:|------:|------:|
| tt | -40 | -1.03 | 0.9135 | -0.1132 | 5.3012 | -0.0074 | 2.2511 |
| tt | 27 | -0.06 | 0.9107 | -0.1403 | 4.9032 | -0.0054 | 1.3363 |
| tt | 125 | 2.32 | 0.9070 | -0.1395 | 4.0827 | 0.0038 | 0.4315 |
| ss | -40 | -2.07 | 0.9327 | -0.0985 | 6.7114 | -0.0073 | 3.0551 |
| ss | 27 | -1.57 | 0.9194 | -0.1119 | 6.0481 | -0.0062 | 2.1541 |
| ss | 125 | 0.91 | 0.9120 | -0.1406 | 5.3306 | 0.0010 | 1.0470 |

Energy of the middle stage's power-clock source in each cycle of the window (fJ), under the input
vector it holds (A, B, as bits in that order; cycles 2 to 17): the cell loses little while its
outputs repeat and most of its energy when they change.

| cycle | inputs | tt -40 C | tt 27 C | tt 125 C | ss -40 C | ss 27 C | ss 125 C |
|------:|-------:|------:|------:|------:|------:|------:|------:|
| 2 | 10 | 5.648 | 4.702 | 3.692 | 7.513 | 6.360 | 4.980 |
| 3 | 00 | 6.169 | 5.189 | 4.082 | 8.321 | 7.008 | 5.598 |
| 4 | 01 | 12.591 | 11.366 | 8.182 | 15.758 | 13.833 | 11.390 |
| 5 | 00 | 12.981 | 11.720 | 8.751 | 15.763 | 13.816 | 11.739 |
| 6 | 11 | 3.080 | 3.023 | 2.845 | 3.811 | 3.750 | 3.586 |
| 7 | 10 | 9.464 | 9.048 | 7.248 | 11.815 | 10.776 | 9.682 |
| 8 | 10 | 0.952 | 1.159 | 1.618 | 1.167 | 1.263 | 1.599 |
| 9 | 01 | 2.895 | 2.879 | 2.840 | 3.542 | 3.552 | 3.486 |
| 10 | 10 | 3.033 | 3.182 | 3.120 | 3.490 | 3.590 | 3.695 |
| 11 | 11 | 9.976 | 9.592 | 7.488 | 12.641 | 11.424 | 10.228 |
| 12 | 01 | 5.556 | 4.601 | 3.500 | 7.625 | 6.371 | 4.951 |
| 13 | 01 | 0.799 | 0.991 | 1.462 | 0.951 | 1.077 | 1.404 |
| 14 | 11 | 6.308 | 5.243 | 4.053 | 8.484 | 7.132 | 5.579 |
| 15 | 11 | 0.838 | 0.992 | 1.363 | 1.036 | 1.144 | 1.384 |
| 16 | 00 | 3.486 | 3.475 | 3.312 | 4.185 | 4.231 | 4.155 |
| 17 | 00 | 1.044 | 1.290 | 1.766 | 1.280 | 1.442 | 1.834 |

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
| A | input | 0.72874 | 1.08927 |
| A_N | input | 0.76246 | 1.39550 |
| B | input | 0.42479 | 1.24671 |
| B_N | input | 0.53448 | 1.45011 |
| X | output | 0.79755 | 1.96307 |
| X_N | output | 0.94837 | 2.19113 |

| pair | coupling (fF) |
|------|--------------:|
| A / A_N | 0.14230 |
| B / B_N | 0.30249 |
| X / X_N | 0.29656 |
