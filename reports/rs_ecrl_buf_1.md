# rs_ecrl_buf_1: measured figures

Written by `rotary sim report` (src/bench) from ngspice runs of a chain of four cells on the
extracted netlist with parasitics; the same figures are in the JSON beside this file. Every
output pair of every stage agrees with the spec's function of its input vector in every cycle at
every point below (10 cycles; the report is not written otherwise). The FO4 energy is the energy
bench's (src/bench/energy.rs, docs/energy.md), whose runs pass the same check.

| corner | temp (C) | amplitude (V) | crest_high_v (V) | low_margin_v (V) | swing_v (V) | track_margin_v (V) | energy FO1 (fJ/cycle) | energy FO4 (fJ/cycle) | pc_to_x (ns) |
|--------|---------:|--------------:|-----------------:|----------------:|------------:|-------------------:|----------------------:|----------------------:|-------------:|
| tt | -40 | 1.800 | 1.7998 | 0.1800 | 1.7999 | 0.1119 | 4.3749 | 10.3590 | 2.6527 |
| tt | 27 | 1.800 | 1.7999 | 0.1795 | 1.7994 | 0.0999 | 5.5334 | 9.2583 | 1.4489 |
| tt | 125 | 1.800 | 1.7999 | 0.1800 | 1.7999 | 0.0964 | 2.8174 | 6.1577 | 0.1818 |
| ss | -40 | 1.800 | 1.7997 | 0.1801 | 1.7998 | 0.1257 | 4.0776 | 10.4727 | 3.7573 |
| ss | 27 | 1.800 | 1.7998 | 0.1800 | 1.7998 | 0.1109 | 4.8478 | 9.1851 | 2.5567 |
| ss | 125 | 1.800 | 1.7999 | 0.1787 | 1.7986 | 0.1010 | 3.8407 | 7.3760 | 0.9596 |

## Definitions

- The bench: 4 copies of rs_ecrl_buf_1 in a chain, stage k on power-clock phase k, each phase its own source
  SIN(0.90 0.90 13560000 0 0 -90-90k) (a 73.746 ns period, 0 to 1.80 V), VPB DC 1.80 V (the clock peak).
  Stage k+1's A pair is stage k's X pair; every other input (A) of every stage is an ideal
  dual-rail signal on the phase before the stage's (P = bit * V_k-1, P_N = (1 - bit) * V_k-1 over
  each pulse of that phase). Their data are in tests/cases/sim/rs_ecrl_buf_1_chain.txt
  (src/bench/stimulus.rs): the middle stage (stage 2) sees whole periods of a de Bruijn
  sequence over its input vectors in its energy window (cycles 2 to 9, after 2 settling
  cycles), and every stage sees every ordered pair of input vectors somewhere in the 10 cycles.
  Every output pair (X) that drives no stage drives the A pair of a copy of the cell on the
  next phase whose other inputs are held (none: the values under which each output follows A),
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
  every cycle. Limit: >= 0 V. The three limits are checked as the figure ecrl-swing/rs_ecrl_buf_1 over
  every checked copy (UNMET.md lists it when a point misses).
- energy FO1 (energy_fo1_fj_per_cycle): the energy of one cell per power-clock cycle where it drives
  one copy of itself: the integral of v*i of the middle stage's own power-clock source plus its share
  of the bias source (the VPB source's integral divided by the 5 cells on it), over whole
  periods of the de Bruijn pattern after 2 settling cycles (cycles 2 to 9), divided by the
  8 cycles, on the sine 4-phase 13.56 MHz power-clock with VPB at the clock peak.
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
| tt | -40 | 10.3590 | sky130_fd_sc_hd__buf_1 | 11.5444 | 1.1144 |
| tt | 27 | 9.2583 | sky130_fd_sc_hd__buf_1 | 11.7669 | 1.2710 |
| tt | 125 | 6.1577 | sky130_fd_sc_hd__buf_1 | 12.1085 | 1.9664 |
| ss | -40 | 10.4727 | sky130_fd_sc_hd__buf_1 | 11.9562 | 1.1417 |
| ss | 27 | 9.1851 | sky130_fd_sc_hd__buf_1 | 12.1718 | 1.3252 |
| ss | 125 | 7.3760 | sky130_fd_sc_hd__buf_1 | 12.4910 | 1.6935 |

- ours, FO4: rs_ecrl_buf_1 on phase 2, its first input pair driven by a copy of itself on phase 1
  (fed by ideal dual-rail signals with stage 1's data of tests/cases/sim/rs_ecrl_buf_1_chain.txt), its other
  inputs ideal signals with stage 2's data; each of its output pairs drives the first input pair of
  4 copies on phase 3. The energy of its own power-clock source and its own VPB source
  (DC 1.80 V) over cycles 2 to 9 (from phase 2's trough to its trough), divided by the
  8 cycles, on the sine clock; its outputs agree with the spec's function at every crest.
- kit: the kit cell of the same function (spec [energy].kit_same_function), extracted from the kit's
  GDS in our style, on a DC supply of its own at 1.80 V; each input through the kit's inverter
  (sky130_fd_sc_hd__inv_1) on a supply of its own, fed with the same bits changing at phase 2's 50 % rising
  crossing; each output drives the first input of 4 copies of itself. The energy of its
  supply over the same cycles; its outputs agree with the function 1 ns before each cycle's end.
- kit / ours: the kit's energy divided by ours at the same point. The gate is 1 and the target 1.5
  at tt 27 C (spec [energy].kit_energy_ratio_min and _target).

Against the power-clock's ramp time: ours under the comparison load at tt 27 C on a trapezoidal
clock, each phase rising from 0 to the amplitude in the ramp time centred on its 50 % rising
crossing and falling the same way (spec [energy].rise_time_sweep_ns). The change is from the row
above; spec [energy].ramp_test_load wants each step to lower the energy.

| ramp (ns) | ours, FO4 (fJ/cycle) | change (fJ/cycle) |
|----------:|---------------------:|------------------:|
| 0.1 | 25.3496 | - |
| 0.3 | 21.2403 | -4.1092 |
| 1.0 | 14.9849 | -6.2554 |
| 3.0 | 11.0120 | -3.9729 |
| 9.2 | 9.7691 | -1.2429 |
| 18.4 | 9.6935 | -0.0756 |

## Netlist and models

- tt -40 C: netlist build/pex/tt/rs_ecrl_buf_1.spice (Magic extraction with parasitic capacitance, style ngspice()); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section tt
- tt 27 C: netlist build/pex/tt/rs_ecrl_buf_1.spice (Magic extraction with parasitic capacitance, style ngspice()); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section tt
- tt 125 C: netlist build/pex/tt/rs_ecrl_buf_1.spice (Magic extraction with parasitic capacitance, style ngspice()); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section tt
- ss -40 C: netlist build/pex/ss/rs_ecrl_buf_1.spice (Magic extraction with parasitic capacitance, style ngspice(hrhc)); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section ss
- ss 27 C: netlist build/pex/ss/rs_ecrl_buf_1.spice (Magic extraction with parasitic capacitance, style ngspice(hrhc)); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section ss
- ss 125 C: netlist build/pex/ss/rs_ecrl_buf_1.spice (Magic extraction with parasitic capacitance, style ngspice(hrhc)); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section ss

## Swing against spec [swing]

Margins in V (>= 0 is met) over every checked copy (the four stages, and the comparison load's copy
where the run holds it): high = the lowest high rail - 1.620 V, low = 0.180 V - the highest low rail,
track = the lowest tracking margin.

| corner | temp (C) | high (V) | low (V) | track (V) | verdict |
|--------|---------:|---------:|--------:|----------:|---------|
| tt | -40 | 0.1798 | 0.1800 | 0.1015 | met |
| tt | 27 | 0.1799 | 0.1793 | 0.0980 | met |
| tt | 125 | 0.1799 | 0.1800 | 0.0961 | met |
| ss | -40 | 0.1797 | 0.1801 | 0.1132 | met |
| ss | 27 | 0.1798 | 0.1798 | 0.1043 | met |
| ss | 125 | 0.1799 | 0.1785 | 0.0997 | met |

## Levels (informative)

The highest low rail at the crest (in mV), the rails over every stage and cycle at the end of hold
(the phase's 50 % falling crossing, where the phase itself is at half the amplitude), and the parts
of the FO1 energy.

| corner | temp (C) | crest: highest low (mV) | end of hold: lowest high (V) | highest low (V) | PC source (fJ/cycle) | VPB share (fJ/cycle) | pc_to_x after a high cycle (ns) |
|--------|---------:|------:|------:|------:|------:|------:|------:|
| tt | -40 | 0.03 | 0.9115 | -0.0032 | 4.3964 | -0.0215 | 1.4577 |
| tt | 27 | 0.67 | 0.9080 | -0.0213 | 5.5543 | -0.0209 | 0.6395 |
| tt | 125 | 0.03 | 0.9061 | -0.0882 | 2.8254 | -0.0080 | 0.1642 |
| ss | -40 | -0.06 | 0.9249 | -0.0019 | 4.0987 | -0.0211 | 1.8910 |
| ss | 27 | 0.17 | 0.9143 | -0.0150 | 4.8698 | -0.0220 | 1.3513 |
| ss | 125 | 1.55 | 0.9097 | -0.0795 | 3.8525 | -0.0117 | 0.4153 |

Energy of the middle stage's power-clock source in each cycle of the window (fJ), under the input
vector it holds (A, as bits in that order; cycles 2 to 9): the cell loses little while its
outputs repeat and most of its energy when they change.

| cycle | inputs | tt -40 C | tt 27 C | tt 125 C | ss -40 C | ss 27 C | ss 125 C |
|------:|-------:|------:|------:|------:|------:|------:|------:|
| 2 | 1 | 5.350 | 7.305 | 4.344 | 5.542 | 6.283 | 5.757 |
| 3 | 1 | 0.359 | 0.379 | 0.585 | 0.490 | 0.463 | 0.611 |
| 4 | 0 | 11.534 | 14.183 | 5.862 | 9.907 | 12.292 | 8.506 |
| 5 | 0 | 0.282 | 0.280 | 0.504 | 0.421 | 0.362 | 0.500 |
| 6 | 1 | 5.351 | 7.305 | 4.344 | 5.543 | 6.283 | 5.757 |
| 7 | 1 | 0.359 | 0.379 | 0.585 | 0.490 | 0.463 | 0.611 |
| 8 | 0 | 11.534 | 14.183 | 5.862 | 9.907 | 12.292 | 8.506 |
| 9 | 0 | 0.402 | 0.420 | 0.517 | 0.489 | 0.520 | 0.572 |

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
| A | input | 0.40314 | 0.68735 |
| A_N | input | 0.48907 | 0.67397 |
| X | output | 0.90600 | 1.52333 |
| X_N | output | 0.98507 | 1.34660 |

| pair | coupling (fF) |
|------|--------------:|
| A / A_N | 0.06039 |
| X / X_N | 0.22848 |
