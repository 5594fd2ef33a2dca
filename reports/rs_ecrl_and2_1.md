# rs_ecrl_and2_1: measured figures

Written by `rotary sim report` (src/bench) from ngspice runs of a chain of four cells on the
extracted netlist with parasitics; the same figures are in the JSON beside this file. Every
output pair of every stage agrees with the spec's function of its input vector in every cycle at
every point below (39 cycles; the report is not written otherwise). The FO4 energy is the energy
bench's (src/bench/energy.rs, docs/energy.md), whose runs pass the same check.

| corner | temp (C) | amplitude (V) | crest_high_v (V) | low_margin_v (V) | swing_v (V) | track_margin_v (V) | energy FO1 (fJ/cycle) | energy FO4 (fJ/cycle) | pc_to_x (ns) |
|--------|---------:|--------------:|-----------------:|----------------:|------------:|-------------------:|----------------------:|----------------------:|-------------:|
| tt | -40 | 1.800 | 1.7996 | 0.1802 | 1.7998 | 0.0988 | 6.8055 | 11.3169 | 2.7376 |
| tt | 27 | 1.800 | 1.7998 | 0.1797 | 1.7995 | 0.0965 | 4.9978 | 8.9906 | 1.4464 |
| tt | 125 | 1.800 | 1.7998 | 0.1800 | 1.7998 | 0.0951 | 2.2944 | 4.1920 | 0.1504 |
| ss | -40 | 1.800 | 1.7995 | 0.1802 | 1.7997 | 0.1033 | 6.8159 | 10.6064 | 3.8667 |
| ss | 27 | 1.800 | 1.7995 | 0.1802 | 1.7997 | 0.1011 | 6.2088 | 9.8488 | 2.6499 |
| ss | 125 | 1.800 | 1.7999 | 0.1788 | 1.7987 | 0.0974 | 3.2096 | 5.9381 | 0.8707 |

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
| tt | -40 | 11.3169 | sky130_fd_sc_hd__and2_1 | 7.9045 | 0.6985 |
| tt | 27 | 8.9906 | sky130_fd_sc_hd__and2_1 | 8.0519 | 0.8956 |
| tt | 125 | 4.1920 | sky130_fd_sc_hd__and2_1 | 8.2847 | 1.9763 |
| ss | -40 | 10.6064 | sky130_fd_sc_hd__and2_1 | 8.2755 | 0.7802 |
| ss | 27 | 9.8488 | sky130_fd_sc_hd__and2_1 | 8.4100 | 0.8539 |
| ss | 125 | 5.9381 | sky130_fd_sc_hd__and2_1 | 8.6122 | 1.4503 |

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
| 0.1 | 22.6012 | - |
| 0.3 | 18.6027 | -3.9985 |
| 1.0 | 12.8659 | -5.7368 |
| 3.0 | 9.0155 | -3.8504 |
| 9.2 | 7.9516 | -1.0639 |
| 18.4 | 8.6149 | 0.6633 |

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
| tt | -40 | 0.1796 | 0.1801 | 0.0978 | met |
| tt | 27 | 0.1798 | 0.1795 | 0.0964 | met |
| tt | 125 | 0.1798 | 0.1800 | 0.0951 | met |
| ss | -40 | 0.1795 | 0.1801 | 0.1032 | met |
| ss | 27 | 0.1795 | 0.1800 | 0.0998 | met |
| ss | 125 | 0.1798 | 0.1787 | 0.0971 | met |

## Levels (informative)

The highest low rail at the crest (in mV), the rails over every stage and cycle at the end of hold
(the phase's 50 % falling crossing, where the phase itself is at half the amplitude), and the parts
of the FO1 energy.

| corner | temp (C) | crest: highest low (mV) | end of hold: lowest high (V) | highest low (V) | PC source (fJ/cycle) | VPB share (fJ/cycle) | pc_to_x after a high cycle (ns) |
|--------|---------:|------:|------:|------:|------:|------:|------:|
| tt | -40 | -0.11 | 0.9078 | -0.0037 | 6.8164 | -0.0109 | 1.8119 |
| tt | 27 | 0.49 | 0.9064 | -0.0208 | 5.0066 | -0.0088 | 0.7549 |
| tt | 125 | -0.01 | 0.9051 | -0.0674 | 2.2904 | 0.0040 | 0.1433 |
| ss | -40 | -0.13 | 0.9132 | -0.0022 | 6.8275 | -0.0116 | 2.5903 |
| ss | 27 | -0.01 | 0.9098 | -0.0163 | 6.2197 | -0.0109 | 1.6002 |
| ss | 125 | 1.34 | 0.9071 | -0.0669 | 3.2108 | -0.0012 | 0.3901 |

Energy of the middle stage's power-clock source in each cycle of the window (fJ), under the input
vector it holds (A, B, as bits in that order; cycles 2 to 17): the cell loses little while its
outputs repeat and most of its energy when they change.

| cycle | inputs | tt -40 C | tt 27 C | tt 125 C | ss -40 C | ss 27 C | ss 125 C |
|------:|-------:|------:|------:|------:|------:|------:|------:|
| 2 | 10 | 0.965 | 1.212 | 1.161 | 0.909 | 1.244 | 1.267 |
| 3 | 00 | 0.982 | 0.888 | 0.785 | 1.109 | 1.090 | 0.959 |
| 4 | 01 | 0.719 | 0.772 | 0.890 | 0.864 | 0.931 | 1.008 |
| 5 | 00 | 0.535 | 0.582 | 0.811 | 0.675 | 0.688 | 0.839 |
| 6 | 11 | 15.644 | 14.811 | 4.426 | 12.379 | 17.251 | 7.431 |
| 7 | 10 | 6.874 | 5.877 | 4.265 | 8.748 | 7.492 | 5.758 |
| 8 | 10 | 0.880 | 0.909 | 1.045 | 0.967 | 1.036 | 1.078 |
| 9 | 01 | 1.284 | 1.267 | 1.275 | 1.517 | 1.471 | 1.437 |
| 10 | 10 | 0.780 | 1.025 | 1.157 | 0.692 | 1.056 | 1.254 |
| 11 | 11 | 34.258 | 17.770 | 5.744 | 38.642 | 26.983 | 8.951 |
| 12 | 01 | 10.445 | 8.656 | 3.967 | 9.840 | 8.464 | 5.475 |
| 13 | 01 | 0.680 | 0.837 | 1.009 | 0.808 | 0.959 | 1.130 |
| 14 | 11 | 21.630 | 14.780 | 4.450 | 19.135 | 19.438 | 7.408 |
| 15 | 11 | 0.256 | 0.263 | 0.270 | 0.295 | 0.327 | 0.322 |
| 16 | 00 | 12.571 | 9.840 | 4.669 | 12.005 | 10.348 | 6.255 |
| 17 | 00 | 0.557 | 0.617 | 0.721 | 0.654 | 0.737 | 0.800 |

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
