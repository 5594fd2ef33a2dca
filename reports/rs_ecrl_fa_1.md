# rs_ecrl_fa_1: measured figures

Written by `rotary sim report` (src/bench) from ngspice runs of a chain of four cells on the
extracted netlist with parasitics; the same figures are in the JSON beside this file. Every
output pair of every stage agrees with the spec's function of its input vector in every cycle at
every point below (66 cycles; the report is not written otherwise).

| corner | temp (C) | amplitude (V) | crest_high_v (V) | low_margin_v (V) | swing_v (V) | track_margin_v (V) | energy FO1 (fJ/cycle) | energy FO4 (fJ/cycle) | pc_to_x (ns) |
|--------|---------:|--------------:|-----------------:|----------------:|------------:|-------------------:|----------------------:|----------------------:|-------------:|
| tt | -40 | 1.800 | 1.7988 | 0.1804 | 1.7992 | 0.1108 | 27.1776 | - | 4.2581 |
| tt | 27 | 1.800 | 1.7993 | 0.1777 | 1.7970 | 0.1059 | 24.2728 | 55.4856 | 3.1045 |
| tt | 125 | 1.800 | 1.7998 | 0.1723 | 1.7920 | 0.1025 | 17.4922 | - | 1.6350 |
| ss | -40 | 1.800 | 1.7980 | 0.1810 | 1.7990 | 0.1246 | 31.7680 | - | 5.5163 |
| ss | 27 | 1.800 | 1.7985 | 0.1801 | 1.7986 | 0.1169 | 28.2300 | - | 4.3704 |
| ss | 125 | 1.800 | 1.7995 | 0.1729 | 1.7924 | 0.1107 | 23.1174 | - | 2.8537 |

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
- The comparison load (spec [energy], at the comparison point tt 27 C only): a copy of stage 1
  driven by ideal sources with stage 1's data drives a copy of stage 2 (the same data as stage 2) on
  a power-clock source of its own; each of its output pairs drives the A pair of 4 held
  copies on phase 3. Its outputs are checked like the stages'.
- crest_high_v, low_margin_v: the levels of an output pair are read at the crest of its own phase
  (spec [swing], measured_at = "crest"): stage k at T/2 + kT/4 + nT in cycle n, where phase k is at
  its peak. crest_high_v is the lowest level of the high rail, over every output pair of the four
  stages and every cycle (of P and P_N, whichever holds the 1). The comparison load's copy is
  judged by the same limits (the table below) but is not in these figures, so that a run without
  it gives the same ones.
  The low rail's limit is crest low <= 0.1 x A = 0.180 V, where crest low is the highest level of
  the rail that holds the 0; low_margin_v = 0.180 V - crest low. The low level sits within a
  fraction of a mV of ground (listed under Levels), where a relative comparison says nothing, so
  its margin is the reported figure. Limit: crest_high_v >= 0.9 x A = 1.620 V.
- swing_v: crest_high_v - crest low.
- track_margin_v: from the crest to the end of hold (the 50 % falling crossing of the phase, its SDC
  falling edge, 3T/4 + kT/4 + nT) the high rail must track the clock: at every instant
  max(V(P), V(P_N)) >= 0.9 x V(PC_k). track_margin_v is the lowest value of
  max(V(P), V(P_N)) - 0.9 x V(PC_k) over that interval (its two ends and every time point of the
  transient in between, at most 300 ps apart), over every output pair of the four stages and
  every cycle. Limit: >= 0 V. The three limits are checked as the figure ecrl-swing/rs_ecrl_fa_1 over
  every checked copy (UNMET.md lists it when a point misses).
- energy FO1 (energy_fo1_fj_per_cycle): the energy of one cell per power-clock cycle where it drives
  one copy of itself: the integral of v*i of the middle stage's own power-clock source plus its share
  of the bias source (the VPB source's integral divided by the 9 cells on it), over whole
  periods of the de Bruijn pattern after 2 settling cycles (cycles 2 to 65), divided by the
  64 cycles, on the sine 4-phase 13.56 MHz power-clock with VPB at the clock peak.
- energy FO4 (energy_fo4_fj_per_cycle): the same for the comparison load's DUT, over the same
  cycles with the same data; its share of VPB is the VPB integral divided by the 20 cells of
  that run. Simulated at the comparison point only (null in the JSON elsewhere).
- pc_to_x_ns: from the 50 % rising crossing of the power-clock to the 50 % rising crossing of S
  (50 % of the amplitude) at stage 2; the mean over the cycles of the energy window where
  S rises from low (its value changes from 0 to 1). Where S was already high the cycle before,
  it starts from the level it kept after recovery (about one pFET threshold) and reaches 50 %
  sooner; that mean is listed below (informative).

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
| tt | 27 | 0.1793 | 0.1711 | 0.1059 | met |
| tt | 125 | 0.1798 | 0.1723 | 0.1025 | met |
| ss | -40 | 0.1780 | 0.1810 | 0.1246 | met |
| ss | 27 | 0.1785 | 0.1801 | 0.1169 | met |
| ss | 125 | 0.1795 | 0.1729 | 0.1107 | met |

## Levels (informative)

The highest low rail at the crest (in mV), the rails over every stage and cycle at the end of hold
(the phase's 50 % falling crossing, where the phase itself is at half the amplitude), and the parts
of the FO1 energy.

| corner | temp (C) | crest: highest low (mV) | end of hold: lowest high (V) | highest low (V) | PC source (fJ/cycle) | VPB share (fJ/cycle) | pc_to_x after a high cycle (ns) |
|--------|---------:|------:|------:|------:|------:|------:|------:|
| tt | -40 | -0.42 | 0.9208 | -0.0659 | 27.1802 | -0.0026 | 2.8541 |
| tt | 27 | 8.88 | 0.9159 | 0.0342 | 24.2734 | -0.0006 | 2.0203 |
| tt | 125 | 7.73 | 0.9125 | -0.1601 | 17.4859 | 0.0063 | 1.0555 |
| ss | -40 | -1.00 | 0.9348 | -0.0373 | 31.7767 | -0.0087 | 3.6040 |
| ss | 27 | -0.05 | 0.9269 | -0.0589 | 28.2228 | 0.0072 | 2.8594 |
| ss | 125 | 7.14 | 0.9207 | -0.1088 | 23.1084 | 0.0089 | 1.8283 |

Energy of the middle stage's power-clock source in each cycle of the window (fJ), under the input
vector it holds (A, B, CI, as bits in that order; cycles 2 to 65): the cell loses little while its
outputs repeat and most of its energy when they change.

| cycle | inputs | tt -40 C | tt 27 C | tt 125 C | ss -40 C | ss 27 C | ss 125 C |
|------:|-------:|------:|------:|------:|------:|------:|------:|
| 2 | 100 | 16.469 | 14.228 | 11.912 | 21.486 | 19.088 | 15.756 |
| 3 | 000 | 15.209 | 13.337 | 11.169 | 19.655 | 17.328 | 14.571 |
| 4 | 010 | 19.616 | 17.898 | 15.767 | 25.126 | 22.932 | 20.320 |
| 5 | 000 | 18.926 | 17.146 | 14.655 | 24.256 | 21.931 | 19.128 |
| 6 | 110 | 31.718 | 27.840 | 20.858 | 36.929 | 32.354 | 26.721 |
| 7 | 000 | 41.749 | 33.896 | 19.910 | 42.718 | 37.439 | 26.660 |
| 8 | 001 | 25.904 | 25.117 | 22.726 | 32.470 | 30.590 | 28.693 |
| 9 | 000 | 20.634 | 19.077 | 16.762 | 25.978 | 23.953 | 21.553 |
| 10 | 101 | 55.596 | 39.657 | 21.304 | 58.806 | 48.845 | 30.531 |
| 11 | 000 | 38.990 | 34.399 | 22.238 | 39.875 | 36.399 | 28.830 |
| 12 | 011 | 26.608 | 30.913 | 18.228 | 28.948 | 27.659 | 25.451 |
| 13 | 000 | 46.970 | 35.855 | 20.251 | 48.378 | 42.184 | 27.497 |
| 14 | 111 | 46.901 | 45.517 | 27.027 | 50.313 | 45.367 | 37.150 |
| 15 | 100 | 38.110 | 32.702 | 19.795 | 40.528 | 36.728 | 26.954 |
| 16 | 100 | 2.723 | 3.587 | 4.875 | 3.340 | 3.807 | 5.084 |
| 17 | 010 | 8.339 | 8.709 | 8.762 | 9.946 | 10.376 | 10.746 |
| 18 | 100 | 6.083 | 6.508 | 6.814 | 7.150 | 7.519 | 8.052 |
| 19 | 110 | 45.023 | 37.640 | 26.682 | 55.766 | 46.878 | 36.004 |
| 20 | 100 | 51.495 | 43.170 | 26.747 | 61.158 | 52.413 | 37.819 |
| 21 | 001 | 14.172 | 14.582 | 14.163 | 17.065 | 17.110 | 17.284 |
| 22 | 100 | 7.649 | 8.368 | 9.128 | 8.540 | 9.333 | 10.308 |
| 23 | 101 | 75.132 | 53.024 | 29.540 | 90.163 | 71.671 | 44.206 |
| 24 | 100 | 47.429 | 42.369 | 29.331 | 56.433 | 49.925 | 39.983 |
| 25 | 011 | 42.883 | 42.294 | 28.000 | 53.974 | 46.653 | 39.124 |
| 26 | 100 | 53.711 | 43.408 | 26.076 | 64.082 | 54.678 | 37.007 |
| 27 | 111 | 30.034 | 32.735 | 20.949 | 32.074 | 29.552 | 27.488 |
| 28 | 010 | 33.349 | 30.187 | 20.756 | 35.449 | 32.882 | 27.421 |
| 29 | 010 | 3.547 | 4.490 | 5.839 | 4.505 | 5.068 | 6.365 |
| 30 | 110 | 37.660 | 32.220 | 24.207 | 46.293 | 39.639 | 31.655 |
| 31 | 010 | 39.579 | 34.745 | 24.073 | 45.907 | 39.866 | 32.117 |
| 32 | 001 | 8.266 | 8.712 | 8.697 | 9.999 | 10.247 | 10.653 |
| 33 | 010 | 6.776 | 7.319 | 8.070 | 7.829 | 8.572 | 9.384 |
| 34 | 101 | 59.928 | 44.966 | 25.505 | 68.000 | 55.581 | 36.472 |
| 35 | 010 | 38.261 | 34.489 | 25.590 | 45.767 | 40.438 | 33.898 |
| 36 | 011 | 55.121 | 54.252 | 36.747 | 66.379 | 57.536 | 49.575 |
| 37 | 010 | 50.655 | 44.618 | 30.648 | 57.479 | 51.102 | 41.118 |
| 38 | 111 | 31.281 | 33.781 | 22.400 | 33.028 | 31.199 | 29.046 |
| 39 | 110 | 22.660 | 21.039 | 18.405 | 28.678 | 26.515 | 23.807 |
| 40 | 110 | 4.247 | 4.944 | 6.141 | 4.939 | 5.472 | 6.514 |
| 41 | 001 | 43.230 | 38.111 | 29.281 | 54.044 | 47.652 | 39.099 |
| 42 | 110 | 32.836 | 32.290 | 25.276 | 40.564 | 35.871 | 32.793 |
| 43 | 101 | 6.113 | 6.265 | 6.155 | 7.101 | 7.457 | 7.568 |
| 44 | 110 | 6.641 | 7.177 | 7.842 | 7.902 | 8.433 | 9.135 |
| 45 | 011 | 11.750 | 11.341 | 10.511 | 14.554 | 14.205 | 13.387 |
| 46 | 110 | 9.011 | 9.596 | 10.197 | 10.379 | 10.929 | 11.587 |
| 47 | 111 | 21.194 | 19.548 | 17.080 | 27.740 | 25.252 | 22.490 |
| 48 | 001 | 28.223 | 25.767 | 21.253 | 33.860 | 31.195 | 27.108 |
| 49 | 001 | 3.884 | 4.926 | 6.379 | 4.709 | 5.278 | 6.744 |
| 50 | 101 | 54.553 | 40.643 | 22.089 | 60.841 | 49.101 | 31.816 |
| 51 | 001 | 34.824 | 31.809 | 26.421 | 44.133 | 38.969 | 33.928 |
| 52 | 011 | 39.343 | 40.453 | 27.170 | 46.477 | 41.735 | 37.107 |
| 53 | 001 | 48.348 | 42.249 | 29.049 | 59.507 | 51.389 | 40.046 |
| 54 | 111 | 29.130 | 31.440 | 19.820 | 30.312 | 28.174 | 26.077 |
| 55 | 101 | 18.269 | 16.492 | 13.893 | 22.818 | 20.893 | 18.239 |
| 56 | 101 | 2.613 | 2.778 | 3.565 | 3.851 | 3.743 | 4.126 |
| 57 | 011 | 7.406 | 8.009 | 8.410 | 8.521 | 9.112 | 9.813 |
| 58 | 101 | 4.546 | 4.606 | 4.784 | 5.387 | 5.538 | 5.655 |
| 59 | 111 | 17.644 | 16.092 | 14.531 | 22.959 | 20.720 | 18.420 |
| 60 | 011 | 18.521 | 16.386 | 13.374 | 23.855 | 21.145 | 17.784 |
| 61 | 011 | 2.951 | 3.455 | 4.474 | 3.776 | 3.990 | 4.693 |
| 62 | 111 | 14.154 | 12.150 | 9.919 | 18.496 | 16.264 | 13.371 |
| 63 | 111 | 4.133 | 4.255 | 4.936 | 5.385 | 5.346 | 5.596 |
| 64 | 000 | 57.816 | 43.876 | 26.773 | 63.606 | 53.068 | 36.045 |
| 65 | 000 | 2.973 | 4.035 | 5.171 | 3.509 | 4.015 | 5.404 |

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
