# rs_ecrl_fa_1: measured figures

Written by `rotary sim report` (src/bench) from ngspice runs of a chain of four cells on the
extracted netlist with parasitics; the same figures are in the JSON beside this file. Every
output pair of every stage agrees with the spec's function of its input vector in every cycle at
every point below (66 cycles; the report is not written otherwise). The FO4 energy is the energy
bench's (src/bench/energy.rs, docs/energy.md), whose runs pass the same check.

| corner | temp (C) | amplitude (V) | crest_high_v (V) | low_margin_v (V) | swing_v (V) | track_margin_v (V) | energy FO1 (fJ/cycle) | energy FO4 (fJ/cycle) | pc_to_x (ns) |
|--------|---------:|--------------:|-----------------:|----------------:|------------:|-------------------:|----------------------:|----------------------:|-------------:|
| tt | -40 | 1.800 | 1.7989 | 0.1805 | 1.7993 | 0.1259 | 21.8969 | 52.5113 | 4.3556 |
| tt | 27 | 1.800 | 1.7993 | 0.1786 | 1.7980 | 0.1171 | 19.9471 | 47.4884 | 3.1997 |
| tt | 125 | 1.800 | 1.8002 | 0.1739 | 1.7941 | 0.1092 | 17.2085 | 41.2880 | 1.7427 |
| ss | -40 | 1.800 | 1.7986 | 0.1807 | 1.7993 | 0.1395 | 28.6026 | 70.3394 | 5.6685 |
| ss | 27 | 1.800 | 1.7986 | 0.1803 | 1.7989 | 0.1331 | 25.7614 | 63.5671 | 4.5247 |
| ss | 125 | 1.800 | 1.7996 | 0.1756 | 1.7951 | 0.1222 | 22.7066 | 55.9867 | 3.0087 |

## Definitions

- The bench: 4 copies of rs_ecrl_fa_1 in a chain, stage k on power-clock phase k, each phase its own source
  SIN(0.90 0.90 13560000 0 0 -90-90k) (a 73.746 ns period, 0 to 1.80 V), VPB DC 1.80 V (the clock peak).
  Stage k+1's A pair is stage k's S pair; every other input (A, B, CI) of every stage is an ideal
  dual-rail signal on the phase before the stage's (P = bit * V_k-1, P_N = (1 - bit) * V_k-1 over
  each pulse of that phase). Their data are in tests/cases/sim/rs_ecrl_fa_1_chain.txt
  (src/bench/stimulus.rs): the middle stage (stage 2) sees whole periods of a de Bruijn
  sequence over its input vectors in its energy window (cycles 2 to 65, after 2 settling
  cycles), and every stage sees every ordered pair of input vectors somewhere in the 66 cycles.
  Every output pair (S, CO) that drives no stage drives the A pair of a copy of the cell on the
  next phase whose other inputs are held (B=0, CI=1: the values under which each output follows A),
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
  every cycle. Limit: >= 0 V. The three limits are checked as the figure ecrl-swing/rs_ecrl_fa_1 over
  every checked copy (UNMET.md lists it when a point misses).
- energy FO1 (energy_fo1_fj_per_cycle): the energy of one cell per power-clock cycle where it drives
  one copy of itself: the integral of v*i of the middle stage's own power-clock source plus its share
  of the bias source (the VPB source's integral divided by the 9 cells on it), over whole
  periods of the de Bruijn pattern after 2 settling cycles (cycles 2 to 65), divided by the
  64 cycles, on the sine 4-phase 13.56 MHz power-clock with VPB at the clock peak.
- energy FO4 (energy_fo4_fj_per_cycle): the energy bench's, under the comparison load on the sine
  clock, over the same cycles with the same data (below, and docs/energy.md).
- pc_to_x_ns: from the 50 % rising crossing of the power-clock to the 50 % rising crossing of S
  (50 % of the amplitude) at stage 2; the mean over the cycles of the energy window where
  S rises from low (its value changes from 0 to 1). Where S was already high the cycle before,
  it starts from the level it kept after recovery (about one pFET threshold) and reaches 50 %
  sooner; that mean is listed below (informative).

## Energy beside the kit and against ramp time

Measured by the energy bench (src/bench/energy.rs, `rotary sim energy`) to the definitions of
docs/energy.md, which the independent bench measures again; energy per power-clock cycle in fJ.

| corner | temp (C) | ours, FO4 (fJ/cycle) | kit cell | kit (fJ/cycle) | kit / ours |
|--------|---------:|---------------------:|----------|---------------:|-----------:|
| tt | -40 | 52.5113 | sky130_fd_sc_hd__fa_1 | 65.8019 | 1.2531 |
| tt | 27 | 47.4884 | sky130_fd_sc_hd__fa_1 | 67.1196 | 1.4134 |
| tt | 125 | 41.2880 | sky130_fd_sc_hd__fa_1 | 69.2849 | 1.6781 |
| ss | -40 | 70.3394 | sky130_fd_sc_hd__fa_1 | 69.6408 | 0.9901 |
| ss | 27 | 63.5671 | sky130_fd_sc_hd__fa_1 | 70.8775 | 1.1150 |
| ss | 125 | 55.9867 | sky130_fd_sc_hd__fa_1 | 72.8952 | 1.3020 |

- ours, FO4: rs_ecrl_fa_1 on phase 2, its first input pair driven by a copy of itself on phase 1
  (fed by ideal dual-rail signals with stage 1's data of tests/cases/sim/rs_ecrl_fa_1_chain.txt), its other
  inputs ideal signals with stage 2's data; each of its output pairs drives the first input pair of
  4 copies on phase 3, their other inputs held at B=0, CI=1. The energy of its own power-clock source and its own VPB source
  (DC 1.80 V) over cycles 2 to 65 (from phase 2's trough to its trough), divided by the
  64 cycles, on the sine clock; its outputs agree with the spec's function at every crest.
- kit: the kit cell of the same function (spec [energy].kit_same_function), extracted from the kit's
  GDS in our style, on a DC supply of its own at 1.80 V; each input through the kit's inverter
  (sky130_fd_sc_hd__inv_1) on a supply of its own, fed with the same bits changing at phase 2's 50 % rising
  crossing; each output drives the first input of 4 copies of itself, their other inputs held at B=0, CI=1. The energy of its
  supply over the same cycles; its outputs agree with the function 1 ns before each cycle's end.
- kit / ours: the kit's energy divided by ours at the same point. The gate is 1 and the target 1.5
  at tt 27 C (spec [energy].kit_energy_ratio_min and _target).

Against the power-clock's ramp time: ours under the comparison load at tt 27 C on a trapezoidal
clock, each phase rising from 0 to the amplitude in the ramp time centred on its 50 % rising
crossing and falling the same way (spec [energy].rise_time_sweep_ns). The change is from the row
above; spec [energy].ramp_test_load wants each step to lower the energy.

| ramp (ns) | ours, FO4 (fJ/cycle) | change (fJ/cycle) |
|----------:|---------------------:|------------------:|
| 0.1 | 205.2471 | - |
| 0.3 | 190.5135 | -14.7336 |
| 1.0 | 157.1570 | -33.3565 |
| 3.0 | 110.7869 | -46.3700 |
| 9.2 | 68.4255 | -42.3614 |
| 18.4 | 52.7597 | -15.6658 |

## Netlist and models

- tt -40 C: netlist build/pex/tt/rs_ecrl_fa_1.spice (Magic extraction with parasitic capacitance, style ngspice()); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section tt
- tt 27 C: netlist build/pex/tt/rs_ecrl_fa_1.spice (Magic extraction with parasitic capacitance, style ngspice()); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section tt
- tt 125 C: netlist build/pex/tt/rs_ecrl_fa_1.spice (Magic extraction with parasitic capacitance, style ngspice()); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section tt
- ss -40 C: netlist build/pex/ss/rs_ecrl_fa_1.spice (Magic extraction with parasitic capacitance, style ngspice(hrhc)); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section ss
- ss 27 C: netlist build/pex/ss/rs_ecrl_fa_1.spice (Magic extraction with parasitic capacitance, style ngspice(hrhc)); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section ss
- ss 125 C: netlist build/pex/ss/rs_ecrl_fa_1.spice (Magic extraction with parasitic capacitance, style ngspice(hrhc)); models $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section ss

## Swing against spec [swing]

Margins in V (>= 0 is met) over every checked copy (the four stages, and the comparison load's copy
where the run holds it): high = the lowest high rail - 1.620 V, low = 0.180 V - the highest low rail,
track = the lowest tracking margin.

| corner | temp (C) | high (V) | low (V) | track (V) | verdict |
|--------|---------:|---------:|--------:|----------:|---------|
| tt | -40 | 0.1788 | 0.1804 | 0.1239 | met |
| tt | 27 | 0.1792 | 0.1786 | 0.1159 | met |
| tt | 125 | 0.1798 | 0.1736 | 0.1084 | met |
| ss | -40 | 0.1781 | 0.1807 | 0.1375 | met |
| ss | 27 | 0.1784 | 0.1803 | 0.1316 | met |
| ss | 125 | 0.1793 | 0.1753 | 0.1212 | met |

## Levels (informative)

The highest low rail at the crest (in mV), the rails over every stage and cycle at the end of hold
(the phase's 50 % falling crossing, where the phase itself is at half the amplitude), and the parts
of the FO1 energy.

| corner | temp (C) | crest: highest low (mV) | end of hold: lowest high (V) | highest low (V) | PC source (fJ/cycle) | VPB share (fJ/cycle) | pc_to_x after a high cycle (ns) |
|--------|---------:|------:|------:|------:|------:|------:|------:|
| tt | -40 | -0.42 | 0.9353 | -0.0127 | 21.8971 | -0.0002 | 2.8570 |
| tt | 27 | 1.43 | 0.9259 | -0.0586 | 19.9470 | 0.0001 | 2.0856 |
| tt | 125 | 6.43 | 0.9184 | -0.0891 | 17.2015 | 0.0070 | 1.1773 |
| ss | -40 | -0.71 | 0.9611 | 0.0061 | 28.6030 | -0.0004 | 1.8896 |
| ss | 27 | -0.28 | 0.9444 | -0.0076 | 25.7616 | -0.0002 | 2.9324 |
| ss | 125 | 4.73 | 0.9312 | -0.0566 | 22.6999 | 0.0067 | 1.9754 |

Energy of the middle stage's power-clock source in each cycle of the window (fJ), under the input
vector it holds (A, B, CI, as bits in that order; cycles 2 to 65): the cell loses little while its
outputs repeat and most of its energy when they change.

| cycle | inputs | tt -40 C | tt 27 C | tt 125 C | ss -40 C | ss 27 C | ss 125 C |
|------:|-------:|------:|------:|------:|------:|------:|------:|
| 2 | 100 | 17.551 | 14.960 | 12.320 | 23.753 | 21.056 | 17.297 |
| 3 | 000 | 16.101 | 13.973 | 11.575 | 22.015 | 19.286 | 16.069 |
| 4 | 010 | 20.790 | 18.685 | 16.120 | 27.573 | 24.975 | 21.764 |
| 5 | 000 | 19.212 | 17.165 | 14.681 | 25.816 | 23.223 | 20.041 |
| 6 | 110 | 22.988 | 20.973 | 18.584 | 29.690 | 26.898 | 23.964 |
| 7 | 000 | 26.698 | 23.833 | 19.325 | 32.596 | 29.049 | 24.868 |
| 8 | 001 | 28.762 | 27.344 | 24.889 | 37.175 | 34.990 | 32.516 |
| 9 | 000 | 22.147 | 20.216 | 17.743 | 29.048 | 26.663 | 23.696 |
| 10 | 101 | 28.929 | 25.380 | 20.710 | 35.057 | 31.049 | 26.630 |
| 11 | 000 | 26.837 | 24.715 | 21.174 | 32.902 | 30.164 | 26.773 |
| 12 | 011 | 18.467 | 19.236 | 16.585 | 24.173 | 22.308 | 21.858 |
| 13 | 000 | 27.788 | 25.009 | 20.167 | 33.736 | 30.200 | 26.005 |
| 14 | 111 | 33.770 | 32.501 | 26.052 | 43.621 | 38.561 | 34.399 |
| 15 | 100 | 24.314 | 21.959 | 18.257 | 30.584 | 27.777 | 24.212 |
| 16 | 100 | 3.121 | 3.890 | 5.244 | 4.225 | 4.594 | 5.786 |
| 17 | 010 | 8.354 | 8.779 | 9.225 | 10.338 | 10.895 | 11.483 |
| 18 | 100 | 6.659 | 7.021 | 7.426 | 8.096 | 8.476 | 8.990 |
| 19 | 110 | 34.895 | 30.112 | 24.501 | 46.965 | 40.799 | 33.689 |
| 20 | 100 | 38.971 | 33.608 | 26.162 | 51.903 | 44.975 | 36.726 |
| 21 | 001 | 17.074 | 17.246 | 16.898 | 20.796 | 20.908 | 21.019 |
| 22 | 100 | 8.389 | 8.981 | 9.656 | 9.723 | 10.441 | 11.266 |
| 23 | 101 | 43.920 | 37.168 | 28.975 | 57.728 | 49.413 | 40.111 |
| 24 | 100 | 38.583 | 34.143 | 28.067 | 51.416 | 45.498 | 38.548 |
| 25 | 011 | 33.458 | 30.577 | 25.542 | 46.434 | 40.519 | 35.074 |
| 26 | 100 | 39.667 | 34.001 | 26.181 | 52.737 | 45.546 | 36.877 |
| 27 | 111 | 19.826 | 20.207 | 18.905 | 25.501 | 23.431 | 22.745 |
| 28 | 010 | 24.364 | 22.225 | 19.047 | 30.947 | 28.452 | 25.069 |
| 29 | 010 | 4.236 | 5.080 | 6.407 | 5.670 | 6.097 | 7.343 |
| 30 | 110 | 30.825 | 26.302 | 21.376 | 41.569 | 36.044 | 29.461 |
| 31 | 010 | 32.363 | 27.849 | 22.259 | 43.260 | 37.388 | 30.466 |
| 32 | 001 | 10.141 | 10.606 | 10.785 | 12.650 | 12.946 | 13.466 |
| 33 | 010 | 6.913 | 7.525 | 8.416 | 8.414 | 9.201 | 10.129 |
| 34 | 101 | 35.962 | 30.294 | 23.692 | 46.790 | 40.043 | 32.244 |
| 35 | 010 | 33.614 | 29.158 | 23.763 | 45.364 | 39.617 | 32.738 |
| 36 | 011 | 43.917 | 40.374 | 33.938 | 58.393 | 51.055 | 44.992 |
| 37 | 010 | 38.836 | 34.716 | 29.316 | 50.795 | 45.198 | 38.794 |
| 38 | 111 | 22.800 | 23.140 | 21.124 | 28.314 | 26.518 | 25.697 |
| 39 | 110 | 23.672 | 21.644 | 18.975 | 31.084 | 28.644 | 25.532 |
| 40 | 110 | 4.431 | 5.109 | 6.514 | 5.606 | 6.038 | 7.149 |
| 41 | 001 | 41.519 | 35.990 | 29.891 | 55.947 | 49.198 | 41.219 |
| 42 | 110 | 30.358 | 27.348 | 22.947 | 40.885 | 35.836 | 30.897 |
| 43 | 101 | 6.989 | 7.152 | 7.183 | 8.625 | 8.996 | 9.216 |
| 44 | 110 | 7.362 | 7.833 | 8.524 | 9.027 | 9.552 | 10.230 |
| 45 | 011 | 13.449 | 12.964 | 12.109 | 16.798 | 16.573 | 15.834 |
| 46 | 110 | 9.975 | 10.396 | 11.012 | 11.886 | 12.362 | 12.928 |
| 47 | 111 | 23.458 | 21.302 | 18.614 | 31.467 | 28.684 | 25.311 |
| 48 | 001 | 26.954 | 24.197 | 21.129 | 35.167 | 32.067 | 28.129 |
| 49 | 001 | 4.195 | 5.266 | 7.140 | 5.606 | 6.009 | 7.628 |
| 50 | 101 | 30.944 | 25.596 | 19.559 | 40.184 | 33.872 | 26.539 |
| 51 | 001 | 35.941 | 31.373 | 26.493 | 48.447 | 42.321 | 35.702 |
| 52 | 011 | 31.540 | 29.392 | 24.419 | 42.033 | 37.187 | 32.811 |
| 53 | 001 | 42.683 | 37.415 | 30.401 | 56.729 | 49.835 | 41.738 |
| 54 | 111 | 18.435 | 18.894 | 17.331 | 23.523 | 21.591 | 21.016 |
| 55 | 101 | 19.788 | 17.719 | 14.878 | 25.824 | 23.509 | 20.362 |
| 56 | 101 | 3.322 | 3.452 | 4.292 | 5.095 | 4.948 | 5.294 |
| 57 | 011 | 7.983 | 8.464 | 8.908 | 9.415 | 10.027 | 10.637 |
| 58 | 101 | 5.078 | 5.199 | 5.575 | 6.353 | 6.557 | 6.875 |
| 59 | 111 | 19.553 | 17.530 | 15.328 | 26.118 | 23.493 | 20.402 |
| 60 | 011 | 18.513 | 16.086 | 13.209 | 25.106 | 22.094 | 18.418 |
| 61 | 011 | 2.902 | 3.377 | 4.708 | 4.195 | 4.294 | 5.032 |
| 62 | 111 | 15.113 | 12.873 | 10.367 | 20.435 | 18.025 | 14.723 |
| 63 | 111 | 4.343 | 4.542 | 5.407 | 6.093 | 5.975 | 6.382 |
| 64 | 000 | 38.517 | 32.366 | 25.380 | 48.979 | 42.189 | 33.986 |
| 65 | 000 | 3.158 | 4.179 | 5.517 | 4.196 | 4.606 | 6.002 |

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
| A | input | 1.71592 | 4.66329 |
| A_N | input | 2.57570 | 4.52567 |
| B | input | 2.93570 | 5.44421 |
| B_N | input | 2.62893 | 5.70456 |
| CI | input | 1.55068 | 3.28319 |
| CI_N | input | 2.06251 | 4.26384 |
| S | output | 2.46460 | 5.52074 |
| S_N | output | 1.54787 | 4.73040 |
| CO | output | 2.14928 | 3.63755 |
| CO_N | output | 2.52257 | 4.03673 |

| pair | coupling (fF) |
|------|--------------:|
| A / A_N | 0.18356 |
| B / B_N | 0.29572 |
| CI / CI_N | 0.05917 |
| S / S_N | 0.18979 |
| CO / CO_N | 0.27034 |
