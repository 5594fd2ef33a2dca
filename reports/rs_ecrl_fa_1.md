# rs_ecrl_fa_1: measured figures

Written by `rotary sim report` (src/bench) from ngspice runs of a chain of four cells on the
extracted netlist with parasitics; the same figures are in the JSON beside this file. Every
output pair of every stage agrees with the spec's function of its input vector in every cycle at
every point below (66 cycles; the report is not written otherwise). The FO4 energy is the energy
bench's (src/bench/energy.rs, docs/energy.md), whose runs pass the same check.

| corner | temp (C) | amplitude (V) | crest_high_v (V) | low_margin_v (V) | swing_v (V) | track_margin_v (V) | energy FO1 (fJ/cycle) | energy FO4 (fJ/cycle) | pc_to_x (ns) |
|--------|---------:|--------------:|-----------------:|----------------:|------------:|-------------------:|----------------------:|----------------------:|-------------:|
| tt | -40 | 1.800 | 1.7988 | 0.1804 | 1.7993 | 0.1124 | 27.1718 | 59.5768 | 4.2581 |
| tt | 27 | 1.800 | 1.7994 | 0.1778 | 1.7972 | 0.1070 | 24.2779 | 55.4713 | 3.1045 |
| tt | 125 | 1.800 | 1.8002 | 0.1726 | 1.7928 | 0.1030 | 17.4982 | 46.3588 | 1.6350 |
| ss | -40 | 1.800 | 1.7985 | 0.1810 | 1.7995 | 0.1272 | 31.7801 | 72.4134 | 5.5163 |
| ss | 27 | 1.800 | 1.7986 | 0.1800 | 1.7986 | 0.1186 | 28.2260 | 65.2882 | 4.3704 |
| ss | 125 | 1.800 | 1.7998 | 0.1733 | 1.7931 | 0.1113 | 23.1226 | 58.0656 | 2.8537 |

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
| tt | -40 | 59.5768 | sky130_fd_sc_hd__fa_1 | 65.8019 | 1.1045 |
| tt | 27 | 55.4713 | sky130_fd_sc_hd__fa_1 | 67.1196 | 1.2100 |
| tt | 125 | 46.3588 | sky130_fd_sc_hd__fa_1 | 69.2849 | 1.4945 |
| ss | -40 | 72.4134 | sky130_fd_sc_hd__fa_1 | 69.6408 | 0.9617 |
| ss | 27 | 65.2882 | sky130_fd_sc_hd__fa_1 | 70.8775 | 1.0856 |
| ss | 125 | 58.0656 | sky130_fd_sc_hd__fa_1 | 72.8952 | 1.2554 |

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
| 0.1 | 199.1496 | - |
| 0.3 | 185.0601 | -14.0894 |
| 1.0 | 153.5144 | -31.5458 |
| 3.0 | 110.3721 | -43.1422 |
| 9.2 | 70.9320 | -39.4401 |
| 18.4 | 58.5313 | -12.4007 |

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
| tt | -40 | 0.1788 | 0.1804 | 0.1108 | met |
| tt | 27 | 0.1793 | 0.1777 | 0.1059 | met |
| tt | 125 | 0.1798 | 0.1723 | 0.1025 | met |
| ss | -40 | 0.1780 | 0.1810 | 0.1246 | met |
| ss | 27 | 0.1785 | 0.1800 | 0.1169 | met |
| ss | 125 | 0.1795 | 0.1729 | 0.1107 | met |

## Levels (informative)

The highest low rail at the crest (in mV), the rails over every stage and cycle at the end of hold
(the phase's 50 % falling crossing, where the phase itself is at half the amplitude), and the parts
of the FO1 energy.

| corner | temp (C) | crest: highest low (mV) | end of hold: lowest high (V) | highest low (V) | PC source (fJ/cycle) | VPB share (fJ/cycle) | pc_to_x after a high cycle (ns) |
|--------|---------:|------:|------:|------:|------:|------:|------:|
| tt | -40 | -0.42 | 0.9208 | -0.0659 | 27.1724 | -0.0007 | 2.8541 |
| tt | 27 | 2.32 | 0.9159 | -0.1048 | 24.2782 | -0.0003 | 2.0203 |
| tt | 125 | 7.73 | 0.9125 | -0.1601 | 17.4914 | 0.0068 | 1.0555 |
| ss | -40 | -1.00 | 0.9348 | -0.0373 | 31.7810 | -0.0009 | 3.6040 |
| ss | 27 | -0.05 | 0.9269 | -0.0589 | 28.2267 | -0.0007 | 2.8594 |
| ss | 125 | 7.15 | 0.9207 | -0.1088 | 23.1162 | 0.0063 | 1.8283 |

Energy of the middle stage's power-clock source in each cycle of the window (fJ), under the input
vector it holds (A, B, CI, as bits in that order; cycles 2 to 65): the cell loses little while its
outputs repeat and most of its energy when they change.

| cycle | inputs | tt -40 C | tt 27 C | tt 125 C | ss -40 C | ss 27 C | ss 125 C |
|------:|-------:|------:|------:|------:|------:|------:|------:|
| 2 | 100 | 16.478 | 14.239 | 11.926 | 21.487 | 19.093 | 15.769 |
| 3 | 000 | 15.200 | 13.345 | 11.169 | 19.684 | 17.315 | 14.571 |
| 4 | 010 | 19.612 | 17.907 | 15.783 | 25.131 | 22.936 | 20.334 |
| 5 | 000 | 18.889 | 17.158 | 14.652 | 24.280 | 21.917 | 19.124 |
| 6 | 110 | 31.730 | 27.837 | 20.856 | 36.916 | 32.330 | 26.700 |
| 7 | 000 | 41.758 | 33.885 | 19.916 | 42.702 | 37.455 | 26.672 |
| 8 | 001 | 25.905 | 25.127 | 22.744 | 32.472 | 30.593 | 28.708 |
| 9 | 000 | 20.599 | 19.084 | 16.761 | 25.996 | 23.944 | 21.551 |
| 10 | 101 | 55.620 | 39.666 | 21.297 | 58.813 | 48.828 | 30.507 |
| 11 | 000 | 39.011 | 34.390 | 22.247 | 39.871 | 36.411 | 28.838 |
| 12 | 011 | 26.557 | 30.917 | 18.227 | 28.974 | 27.671 | 25.475 |
| 13 | 000 | 46.970 | 35.855 | 20.258 | 48.373 | 42.194 | 27.511 |
| 14 | 111 | 46.942 | 45.537 | 27.031 | 50.305 | 45.387 | 37.158 |
| 15 | 100 | 38.076 | 32.735 | 19.788 | 40.554 | 36.711 | 26.959 |
| 16 | 100 | 2.705 | 3.587 | 4.881 | 3.351 | 3.807 | 5.088 |
| 17 | 010 | 8.316 | 8.705 | 8.767 | 9.951 | 10.369 | 10.750 |
| 18 | 100 | 6.090 | 6.503 | 6.820 | 7.154 | 7.522 | 8.048 |
| 19 | 110 | 44.956 | 37.660 | 26.665 | 55.805 | 46.860 | 36.010 |
| 20 | 100 | 51.520 | 43.194 | 26.756 | 61.162 | 52.431 | 37.837 |
| 21 | 001 | 14.183 | 14.572 | 14.168 | 17.043 | 17.109 | 17.277 |
| 22 | 100 | 7.644 | 8.367 | 9.138 | 8.544 | 9.325 | 10.305 |
| 23 | 101 | 75.085 | 53.025 | 29.556 | 90.144 | 71.703 | 44.246 |
| 24 | 100 | 47.446 | 42.394 | 29.341 | 56.436 | 49.940 | 40.002 |
| 25 | 011 | 42.846 | 42.289 | 27.993 | 53.973 | 46.675 | 39.148 |
| 26 | 100 | 53.738 | 43.431 | 26.086 | 64.090 | 54.698 | 37.027 |
| 27 | 111 | 30.008 | 32.754 | 20.968 | 32.096 | 29.554 | 27.507 |
| 28 | 010 | 33.373 | 30.174 | 20.767 | 35.438 | 32.892 | 27.428 |
| 29 | 010 | 3.555 | 4.484 | 5.841 | 4.505 | 5.062 | 6.365 |
| 30 | 110 | 37.658 | 32.207 | 24.199 | 46.259 | 39.663 | 31.661 |
| 31 | 010 | 39.582 | 34.773 | 24.085 | 45.918 | 39.871 | 32.130 |
| 32 | 001 | 8.278 | 8.701 | 8.704 | 9.998 | 10.245 | 10.647 |
| 33 | 010 | 6.773 | 7.312 | 8.075 | 7.829 | 8.567 | 9.384 |
| 34 | 101 | 59.859 | 44.987 | 25.517 | 68.029 | 55.584 | 36.502 |
| 35 | 010 | 38.282 | 34.500 | 25.599 | 45.765 | 40.454 | 33.914 |
| 36 | 011 | 55.112 | 54.241 | 36.737 | 66.368 | 57.574 | 49.602 |
| 37 | 010 | 50.683 | 44.635 | 30.655 | 57.480 | 51.123 | 41.136 |
| 38 | 111 | 31.266 | 33.794 | 22.430 | 33.037 | 31.203 | 29.057 |
| 39 | 110 | 22.656 | 21.041 | 18.415 | 28.681 | 26.504 | 23.806 |
| 40 | 110 | 4.244 | 4.941 | 6.143 | 4.939 | 5.471 | 6.515 |
| 41 | 001 | 43.234 | 38.132 | 29.294 | 54.052 | 47.665 | 39.119 |
| 42 | 110 | 32.770 | 32.295 | 25.262 | 40.590 | 35.870 | 32.804 |
| 43 | 101 | 6.108 | 6.260 | 6.157 | 7.100 | 7.454 | 7.567 |
| 44 | 110 | 6.636 | 7.180 | 7.839 | 7.900 | 8.433 | 9.134 |
| 45 | 011 | 11.762 | 11.337 | 10.514 | 14.529 | 14.207 | 13.380 |
| 46 | 110 | 9.009 | 9.584 | 10.204 | 10.373 | 10.933 | 11.583 |
| 47 | 111 | 21.196 | 19.561 | 17.095 | 27.741 | 25.252 | 22.501 |
| 48 | 001 | 28.178 | 25.778 | 21.248 | 33.904 | 31.191 | 27.106 |
| 49 | 001 | 3.883 | 4.924 | 6.382 | 4.708 | 5.276 | 6.745 |
| 50 | 101 | 54.541 | 40.648 | 22.107 | 60.802 | 49.143 | 31.841 |
| 51 | 001 | 34.829 | 31.817 | 26.436 | 44.138 | 38.977 | 33.941 |
| 52 | 011 | 39.258 | 40.477 | 27.159 | 46.535 | 41.733 | 37.127 |
| 53 | 001 | 48.376 | 42.265 | 29.058 | 59.510 | 51.409 | 40.065 |
| 54 | 111 | 29.122 | 31.453 | 19.840 | 30.308 | 28.183 | 26.090 |
| 55 | 101 | 18.246 | 16.494 | 13.892 | 22.831 | 20.889 | 18.238 |
| 56 | 101 | 2.594 | 2.780 | 3.569 | 3.855 | 3.746 | 4.129 |
| 57 | 011 | 7.400 | 8.000 | 8.421 | 8.523 | 9.105 | 9.808 |
| 58 | 101 | 4.539 | 4.597 | 4.784 | 5.389 | 5.542 | 5.656 |
| 59 | 111 | 17.633 | 16.105 | 14.550 | 22.968 | 20.718 | 18.435 |
| 60 | 011 | 18.510 | 16.389 | 13.376 | 23.875 | 21.121 | 17.777 |
| 61 | 011 | 2.951 | 3.450 | 4.480 | 3.780 | 3.987 | 4.688 |
| 62 | 111 | 14.154 | 12.153 | 9.935 | 18.495 | 16.269 | 13.384 |
| 63 | 111 | 4.136 | 4.246 | 4.940 | 5.385 | 5.338 | 5.596 |
| 64 | 000 | 57.793 | 43.890 | 26.775 | 63.635 | 53.058 | 36.053 |
| 65 | 000 | 2.974 | 4.036 | 5.171 | 3.510 | 4.016 | 5.403 |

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
