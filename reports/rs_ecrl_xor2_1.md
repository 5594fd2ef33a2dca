# rs_ecrl_xor2_1: measured figures

Written by `rotary sim report` (src/bench) from ngspice runs of a chain of four cells on the
extracted netlist with parasitics; the same figures are in the JSON beside this file. Every
output pair of every stage agrees with the spec's function of its input vector in every cycle at
every point below (18 cycles; the report is not written otherwise). The FO4 energy is the energy
bench's (src/bench/energy.rs, docs/energy.md), whose runs pass the same check.

| corner | temp (C) | amplitude (V) | crest_high_v (V) | low_margin_v (V) | swing_v (V) | track_margin_v (V) | energy FO1 (fJ/cycle) | energy FO4 (fJ/cycle) | pc_to_x (ns) |
|--------|---------:|--------------:|-----------------:|----------------:|------------:|-------------------:|----------------------:|----------------------:|-------------:|
| tt | -40 | 1.800 | 1.7996 | 0.1811 | 1.8007 | 0.1045 | 5.6987 | 12.4862 | 3.2751 |
| tt | 27 | 1.800 | 1.8001 | 0.1801 | 1.8002 | 0.0997 | 5.3035 | 11.4716 | 2.0601 |
| tt | 125 | 1.800 | 1.8002 | 0.1776 | 1.7978 | 0.0963 | 4.1048 | 7.9799 | 0.5834 |
| ss | -40 | 1.800 | 1.7995 | 0.1824 | 1.8018 | 0.1170 | 6.9616 | 14.1966 | 4.4321 |
| ss | 27 | 1.800 | 1.7996 | 0.1817 | 1.8013 | 0.1077 | 6.2528 | 12.5491 | 3.2303 |
| ss | 125 | 1.800 | 1.8003 | 0.1790 | 1.7994 | 0.1021 | 5.3625 | 10.4590 | 1.6151 |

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
| tt | -40 | 12.4862 | sky130_fd_sc_hd__xor2_1 | 21.2086 | 1.6986 |
| tt | 27 | 11.4716 | sky130_fd_sc_hd__xor2_1 | 21.9228 | 1.9110 |
| tt | 125 | 7.9799 | sky130_fd_sc_hd__xor2_1 | 23.0155 | 2.8842 |
| ss | -40 | 14.1966 | sky130_fd_sc_hd__xor2_1 | 21.7096 | 1.5292 |
| ss | 27 | 12.5491 | sky130_fd_sc_hd__xor2_1 | 22.3897 | 1.7842 |
| ss | 125 | 10.4590 | sky130_fd_sc_hd__xor2_1 | 23.4091 | 2.2382 |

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
| 0.1 | 43.4815 | - |
| 0.3 | 37.6625 | -5.8189 |
| 1.0 | 27.8261 | -9.8364 |
| 3.0 | 18.2663 | -9.5597 |
| 9.2 | 13.2091 | -5.0573 |
| 18.4 | 11.9640 | -1.2450 |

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
| tt | -40 | 0.1796 | 0.1811 | 0.1000 | met |
| tt | 27 | 0.1801 | 0.1800 | 0.0991 | met |
| tt | 125 | 0.1801 | 0.1775 | 0.0963 | met |
| ss | -40 | 0.1795 | 0.1824 | 0.1139 | met |
| ss | 27 | 0.1796 | 0.1817 | 0.1046 | met |
| ss | 125 | 0.1803 | 0.1789 | 0.1005 | met |

## Levels (informative)

The highest low rail at the crest (in mV), the rails over every stage and cycle at the end of hold
(the phase's 50 % falling crossing, where the phase itself is at half the amplitude), and the parts
of the FO1 energy.

| corner | temp (C) | crest: highest low (mV) | end of hold: lowest high (V) | highest low (V) | PC source (fJ/cycle) | VPB share (fJ/cycle) | pc_to_x after a high cycle (ns) |
|--------|---------:|------:|------:|------:|------:|------:|------:|
| tt | -40 | -1.11 | 0.9100 | -0.1342 | 5.7074 | -0.0087 | 2.2379 |
| tt | 27 | -0.01 | 0.9091 | -0.1655 | 5.3100 | -0.0065 | 1.3077 |
| tt | 125 | 2.53 | 0.9063 | -0.1632 | 4.1015 | 0.0033 | 0.4018 |
| ss | -40 | -2.35 | 0.9245 | -0.1203 | 6.9704 | -0.0087 | 3.0380 |
| ss | 27 | -1.68 | 0.9146 | -0.1339 | 6.2604 | -0.0076 | 2.1186 |
| ss | 125 | 1.14 | 0.9105 | -0.1663 | 5.3622 | 0.0003 | 0.9901 |

Energy of the middle stage's power-clock source in each cycle of the window (fJ), under the input
vector it holds (A, B, as bits in that order; cycles 2 to 17): the cell loses little while its
outputs repeat and most of its energy when they change.

| cycle | inputs | tt -40 C | tt 27 C | tt 125 C | ss -40 C | ss 27 C | ss 125 C |
|------:|-------:|------:|------:|------:|------:|------:|------:|
| 2 | 10 | 5.612 | 4.727 | 3.740 | 7.328 | 6.250 | 4.916 |
| 3 | 00 | 6.057 | 5.166 | 4.115 | 8.041 | 6.831 | 5.533 |
| 4 | 01 | 15.729 | 13.961 | 8.364 | 18.802 | 16.168 | 11.973 |
| 5 | 00 | 14.907 | 13.328 | 8.775 | 17.163 | 14.883 | 12.040 |
| 6 | 11 | 2.915 | 2.902 | 2.658 | 3.562 | 3.498 | 3.274 |
| 7 | 10 | 10.441 | 10.258 | 7.553 | 12.486 | 11.388 | 10.159 |
| 8 | 10 | 0.963 | 1.169 | 1.624 | 1.134 | 1.249 | 1.577 |
| 9 | 01 | 2.783 | 2.799 | 2.772 | 3.335 | 3.347 | 3.282 |
| 10 | 10 | 2.865 | 3.077 | 3.001 | 3.220 | 3.341 | 3.467 |
| 11 | 11 | 11.063 | 10.876 | 7.617 | 13.383 | 12.105 | 10.583 |
| 12 | 01 | 5.586 | 4.691 | 3.495 | 7.514 | 6.328 | 4.892 |
| 13 | 01 | 0.831 | 1.016 | 1.450 | 0.948 | 1.084 | 1.388 |
| 14 | 11 | 6.206 | 5.221 | 4.059 | 8.244 | 6.969 | 5.473 |
| 15 | 11 | 0.874 | 1.021 | 1.361 | 1.039 | 1.159 | 1.379 |
| 16 | 00 | 3.415 | 3.436 | 3.258 | 4.043 | 4.108 | 4.027 |
| 17 | 00 | 1.071 | 1.313 | 1.781 | 1.283 | 1.458 | 1.834 |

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
