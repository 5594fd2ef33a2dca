# rs_ecrl_and2_1: measured figures

Written by `rotary sim report` (src/bench) from ngspice runs of a chain of four cells on the
extracted netlist with parasitics; the same figures are in the JSON beside this file. Every
output pair of every stage agrees with the spec's function of its input vector in every cycle at
every point below (39 cycles; the report is not written otherwise). The FO4 energy is the energy
bench's (src/bench/energy.rs, docs/energy.md), whose runs pass the same check.

| corner | temp (C) | amplitude (V) | crest_high_v (V) | low_margin_v (V) | swing_v (V) | track_margin_v (V) | energy FO1 (fJ/cycle) | energy FO4 (fJ/cycle) | pc_to_x (ns) |
|--------|---------:|--------------:|-----------------:|----------------:|------------:|-------------------:|----------------------:|----------------------:|-------------:|
| tt | -40 | 1.800 | 1.7996 | 0.1801 | 1.7998 | 0.1050 | 3.6213 | 6.4074 | 2.8026 |
| tt | 27 | 1.800 | 1.7999 | 0.1798 | 1.7996 | 0.0998 | 3.3641 | 5.9611 | 1.5697 |
| tt | 125 | 1.800 | 1.7998 | 0.1798 | 1.7996 | 0.0964 | 2.4103 | 4.2393 | 0.2178 |
| ss | -40 | 1.800 | 1.7996 | 0.1801 | 1.7997 | 0.1204 | 4.1786 | 7.1461 | 3.9429 |
| ss | 27 | 1.800 | 1.7996 | 0.1801 | 1.7997 | 0.1083 | 3.8214 | 6.5299 | 2.7237 |
| ss | 125 | 1.800 | 1.7999 | 0.1793 | 1.7992 | 0.1018 | 3.1884 | 5.4294 | 1.0899 |

## Definitions

- The bench: 4 copies of rs_ecrl_and2_1 in a chain, stage k on power-clock phase k, each phase its own source
  SIN(0.90 0.90 13560000 0 0 -90-90k) (a 73.746 ns period, 0 to 1.80 V), VPB DC 1.80 V (the clock peak).
  Stage k+1's A pair is stage k's X pair; every other input (A, B) of every stage is an ideal
  dual-rail signal on the phase before the stage's (P = bit * V_k-1, P_N = (1 - bit) * V_k-1 over
  each pulse of that phase). Their data are in tests/cases/sim/rs_ecrl_and2_1_chain.txt
  (src/bench/stimulus.rs): the middle stage (stage 2) sees whole periods of a de Bruijn
  sequence over its input vectors in its energy window (cycles 2 to 17, after 2 settling
  cycles), and every stage sees every ordered pair of input vectors somewhere in the 39 cycles.
  Every output pair (X) that drives no stage drives the A pair of a copy of the cell on the
  next phase whose other inputs are held (B=1: the values under which each output follows A),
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
  every cycle. Limit: >= 0 V. The three limits are checked as the figure ecrl-swing/rs_ecrl_and2_1 over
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
| tt | -40 | 6.4074 | sky130_fd_sc_hd__and2_1 | 7.9045 | 1.2336 |
| tt | 27 | 5.9611 | sky130_fd_sc_hd__and2_1 | 8.0519 | 1.3507 |
| tt | 125 | 4.2393 | sky130_fd_sc_hd__and2_1 | 8.2847 | 1.9543 |
| ss | -40 | 7.1461 | sky130_fd_sc_hd__and2_1 | 8.2755 | 1.1581 |
| ss | 27 | 6.5299 | sky130_fd_sc_hd__and2_1 | 8.4100 | 1.2879 |
| ss | 125 | 5.4294 | sky130_fd_sc_hd__and2_1 | 8.6122 | 1.5862 |

- ours, FO4: rs_ecrl_and2_1 on phase 2, its first input pair driven by a copy of itself on phase 1
  (fed by ideal dual-rail signals with stage 1's data of tests/cases/sim/rs_ecrl_and2_1_chain.txt), its other
  inputs ideal signals with stage 2's data; each of its output pairs drives the first input pair of
  4 copies on phase 3, their other inputs held at B=1. The energy of its own power-clock source and its own VPB source
  (DC 1.80 V) over cycles 2 to 17 (from phase 2's trough to its trough), divided by the
  16 cycles, on the sine clock; its outputs agree with the spec's function at every crest.
- kit: the kit cell of the same function (spec [energy].kit_same_function), extracted from the kit's
  GDS in our style, on a DC supply of its own at 1.80 V; each input through the kit's inverter
  (sky130_fd_sc_hd__inv_1) on a supply of its own, fed with the same bits changing at phase 2's 50 % rising
  crossing; each output drives the first input of 4 copies of itself, their other inputs held at B=1. The energy of its
  supply over the same cycles; its outputs agree with the function 1 ns before each cycle's end.
- kit / ours: the kit's energy divided by ours at the same point. The gate is 1 and the target 1.5
  at tt 27 C (spec [energy].kit_energy_ratio_min and _target).

Against the power-clock's ramp time: ours under the comparison load at tt 27 C on a trapezoidal
clock, each phase rising from 0 to the amplitude in the ramp time centred on its 50 % rising
crossing and falling the same way (spec [energy].rise_time_sweep_ns). The change is from the row
above; spec [energy].ramp_test_load wants each step to lower the energy.

| ramp (ns) | ours, FO4 (fJ/cycle) | change (fJ/cycle) |
|----------:|---------------------:|------------------:|
| 0.1 | 25.6548 | - |
| 0.3 | 21.2253 | -4.4296 |
| 1.0 | 14.4407 | -6.7846 |
| 3.0 | 9.4548 | -4.9858 |
| 9.2 | 7.1390 | -2.3158 |
| 18.4 | 6.4786 | -0.6605 |

## Netlist and models

- tt -40 C: netlist build/pex/tt/rs_ecrl_and2_1.spice (Magic extraction with parasitic capacitance, style ngspice()); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section tt
- tt 27 C: netlist build/pex/tt/rs_ecrl_and2_1.spice (Magic extraction with parasitic capacitance, style ngspice()); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section tt
- tt 125 C: netlist build/pex/tt/rs_ecrl_and2_1.spice (Magic extraction with parasitic capacitance, style ngspice()); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section tt
- ss -40 C: netlist build/pex/ss/rs_ecrl_and2_1.spice (Magic extraction with parasitic capacitance, style ngspice(hrhc)); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section ss
- ss 27 C: netlist build/pex/ss/rs_ecrl_and2_1.spice (Magic extraction with parasitic capacitance, style ngspice(hrhc)); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section ss
- ss 125 C: netlist build/pex/ss/rs_ecrl_and2_1.spice (Magic extraction with parasitic capacitance, style ngspice(hrhc)); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section ss

## Swing against spec [swing]

Margins in V (>= 0 is met) over every checked copy (the four stages, and the comparison load's copy
where the run holds it): high = the lowest high rail - 1.620 V, low = 0.180 V - the highest low rail,
track = the lowest tracking margin.

| corner | temp (C) | high (V) | low (V) | track (V) | verdict |
|--------|---------:|---------:|--------:|----------:|---------|
| tt | -40 | 0.1796 | 0.1800 | 0.1044 | met |
| tt | 27 | 0.1798 | 0.1797 | 0.0998 | met |
| tt | 125 | 0.1798 | 0.1797 | 0.0964 | met |
| ss | -40 | 0.1795 | 0.1801 | 0.1168 | met |
| ss | 27 | 0.1796 | 0.1800 | 0.1076 | met |
| ss | 125 | 0.1798 | 0.1791 | 0.1017 | met |

## Levels (informative)

The highest low rail at the crest (in mV), the rails over every stage and cycle at the end of hold
(the phase's 50 % falling crossing, where the phase itself is at half the amplitude), and the parts
of the FO1 energy.

| corner | temp (C) | crest: highest low (mV) | end of hold: lowest high (V) | highest low (V) | PC source (fJ/cycle) | VPB share (fJ/cycle) | pc_to_x after a high cycle (ns) |
|--------|---------:|------:|------:|------:|------:|------:|------:|
| tt | -40 | -0.05 | 0.9144 | -0.0026 | 3.6289 | -0.0076 | 1.8774 |
| tt | 27 | 0.34 | 0.9098 | -0.0147 | 3.3704 | -0.0063 | 0.8859 |
| tt | 125 | 0.35 | 0.9064 | -0.0553 | 2.4055 | 0.0048 | 0.1771 |
| ss | -40 | -0.08 | 0.9309 | -0.0015 | 4.1870 | -0.0084 | 2.6019 |
| ss | 27 | -0.03 | 0.9176 | -0.0106 | 3.8287 | -0.0073 | 1.6981 |
| ss | 125 | 0.93 | 0.9117 | -0.0530 | 3.1888 | -0.0004 | 0.5199 |

Energy of the middle stage's power-clock source in each cycle of the window (fJ), under the input
vector it holds (A, B, as bits in that order; cycles 2 to 17): the cell loses little while its
outputs repeat and most of its energy when they change.

| cycle | inputs | tt -40 C | tt 27 C | tt 125 C | ss -40 C | ss 27 C | ss 125 C |
|------:|-------:|------:|------:|------:|------:|------:|------:|
| 2 | 10 | 0.727 | 0.975 | 0.983 | 0.810 | 1.054 | 1.136 |
| 3 | 00 | 0.834 | 0.805 | 0.727 | 0.980 | 1.014 | 0.921 |
| 4 | 01 | 0.754 | 0.804 | 0.911 | 0.938 | 1.009 | 1.080 |
| 5 | 00 | 0.529 | 0.474 | 0.633 | 0.707 | 0.672 | 0.728 |
| 6 | 11 | 5.746 | 7.386 | 5.245 | 6.975 | 7.216 | 7.345 |
| 7 | 10 | 6.552 | 5.589 | 4.322 | 8.763 | 7.513 | 6.017 |
| 8 | 10 | 0.688 | 0.735 | 0.869 | 0.828 | 0.882 | 0.945 |
| 9 | 01 | 1.204 | 1.131 | 1.191 | 1.445 | 1.419 | 1.392 |
| 10 | 10 | 0.625 | 0.887 | 1.058 | 0.726 | 0.957 | 1.200 |
| 11 | 11 | 14.886 | 11.720 | 6.360 | 16.156 | 13.282 | 8.821 |
| 12 | 01 | 7.225 | 6.149 | 4.202 | 8.325 | 7.079 | 5.529 |
| 13 | 01 | 0.715 | 0.809 | 0.971 | 0.938 | 0.985 | 1.155 |
| 14 | 11 | 7.861 | 8.166 | 5.090 | 8.461 | 8.610 | 7.103 |
| 15 | 11 | 0.248 | 0.252 | 0.255 | 0.330 | 0.363 | 0.356 |
| 16 | 00 | 8.969 | 7.481 | 5.021 | 9.972 | 8.478 | 6.506 |
| 17 | 00 | 0.498 | 0.565 | 0.651 | 0.639 | 0.727 | 0.788 |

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
| A | input | 0.42407 | 0.54613 |
| A_N | input | 0.55693 | 1.00585 |
| B | input | 0.63032 | 0.96170 |
| B_N | input | 1.13656 | 1.33634 |
| X | output | 1.51339 | 1.90542 |
| X_N | output | 1.40806 | 2.12893 |

| pair | coupling (fF) |
|------|--------------:|
| A / A_N | 0.03172 |
| B / B_N | 0.05248 |
| X / X_N | 0.15282 |
