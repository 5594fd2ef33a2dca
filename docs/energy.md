# Energy beside the kit and against ramp time

What a cell of the library costs per power-clock cycle, next to the kit cell of
the same function and against the power-clock's rise time. The project's energy
bench (src/bench/energy.rs, `rotary sim energy`) measures every figure here and
`rotary sim report` writes them into reports/<cell>.json and .md; the
independent bench (src/indep/energy.rs) measures each of them again, with code
of its own, from the definitions on this page (tests/sim_energy.rs).

## The figures

The table and the plot below are made from the committed reports by
`rotary sim energy-docs` (src/bench/energy_docs.rs); tests/sim_energy_docs.rs
makes them again and fails when the page or the plot differs from the reports.
UNMET.md lists every cell that misses a gate or the target, with its figure.

<!-- begin: made by `rotary sim energy-docs` from reports/<cell>.json; do not edit -->

From reports/<cell>.json as committed at b2f4996 (`rotary sim report`), by `rotary sim energy-docs`.

Energy per cycle in fJ, FO4 (the comparison load), our cells on the sine power-clock, the kit cells at 1.8 V DC:

| cell | kit cell | corner | temp (C) | ours (fJ) | kit (fJ) | kit / ours |
|------|----------|--------|---------:|----------:|---------:|-----------:|
| rs_ecrl_buf_1 | sky130_fd_sc_hd__buf_1 | tt | -40 | 10.3590 | 11.5444 | 1.1144 |
| rs_ecrl_buf_1 | sky130_fd_sc_hd__buf_1 | tt | 27 | 9.2583 | 11.7669 | 1.2710 |
| rs_ecrl_buf_1 | sky130_fd_sc_hd__buf_1 | tt | 125 | 6.1577 | 12.1085 | 1.9664 |
| rs_ecrl_buf_1 | sky130_fd_sc_hd__buf_1 | ss | -40 | 10.4727 | 11.9562 | 1.1417 |
| rs_ecrl_buf_1 | sky130_fd_sc_hd__buf_1 | ss | 27 | 9.1851 | 12.1718 | 1.3252 |
| rs_ecrl_buf_1 | sky130_fd_sc_hd__buf_1 | ss | 125 | 7.3760 | 12.4910 | 1.6935 |
| rs_ecrl_and2_1 | sky130_fd_sc_hd__and2_1 | tt | -40 | 6.4074 | 7.9045 | 1.2336 |
| rs_ecrl_and2_1 | sky130_fd_sc_hd__and2_1 | tt | 27 | 5.9611 | 8.0519 | 1.3507 |
| rs_ecrl_and2_1 | sky130_fd_sc_hd__and2_1 | tt | 125 | 4.2393 | 8.2847 | 1.9543 |
| rs_ecrl_and2_1 | sky130_fd_sc_hd__and2_1 | ss | -40 | 7.1461 | 8.2755 | 1.1581 |
| rs_ecrl_and2_1 | sky130_fd_sc_hd__and2_1 | ss | 27 | 6.5299 | 8.4100 | 1.2879 |
| rs_ecrl_and2_1 | sky130_fd_sc_hd__and2_1 | ss | 125 | 5.4294 | 8.6122 | 1.5862 |
| rs_ecrl_or2_1 | sky130_fd_sc_hd__or2_1 | tt | -40 | 6.0842 | 7.8207 | 1.2854 |
| rs_ecrl_or2_1 | sky130_fd_sc_hd__or2_1 | tt | 27 | 5.9397 | 7.9763 | 1.3429 |
| rs_ecrl_or2_1 | sky130_fd_sc_hd__or2_1 | tt | 125 | 4.1396 | 8.2473 | 1.9923 |
| rs_ecrl_or2_1 | sky130_fd_sc_hd__or2_1 | ss | -40 | 6.6254 | 8.0010 | 1.2076 |
| rs_ecrl_or2_1 | sky130_fd_sc_hd__or2_1 | ss | 27 | 6.1474 | 8.1376 | 1.3238 |
| rs_ecrl_or2_1 | sky130_fd_sc_hd__or2_1 | ss | 125 | 5.2768 | 8.3664 | 1.5855 |
| rs_ecrl_xor2_1 | sky130_fd_sc_hd__xor2_1 | tt | -40 | 9.9870 | 21.2086 | 2.1236 |
| rs_ecrl_xor2_1 | sky130_fd_sc_hd__xor2_1 | tt | 27 | 9.1001 | 21.9228 | 2.4091 |
| rs_ecrl_xor2_1 | sky130_fd_sc_hd__xor2_1 | tt | 125 | 7.1523 | 23.0155 | 3.2179 |
| rs_ecrl_xor2_1 | sky130_fd_sc_hd__xor2_1 | ss | -40 | 12.3768 | 21.7096 | 1.7541 |
| rs_ecrl_xor2_1 | sky130_fd_sc_hd__xor2_1 | ss | 27 | 10.9864 | 22.3897 | 2.0379 |
| rs_ecrl_xor2_1 | sky130_fd_sc_hd__xor2_1 | ss | 125 | 9.4661 | 23.4091 | 2.4729 |
| rs_ecrl_fa_1 | sky130_fd_sc_hd__fa_1 | tt | -40 | 52.5113 | 65.8019 | 1.2531 |
| rs_ecrl_fa_1 | sky130_fd_sc_hd__fa_1 | tt | 27 | 47.4884 | 67.1196 | 1.4134 |
| rs_ecrl_fa_1 | sky130_fd_sc_hd__fa_1 | tt | 125 | 41.2880 | 69.2849 | 1.6781 |
| rs_ecrl_fa_1 | sky130_fd_sc_hd__fa_1 | ss | -40 | 70.3394 | 69.6408 | 0.9901 |
| rs_ecrl_fa_1 | sky130_fd_sc_hd__fa_1 | ss | 27 | 63.5671 | 70.8775 | 1.1150 |
| rs_ecrl_fa_1 | sky130_fd_sc_hd__fa_1 | ss | 125 | 55.9867 | 72.8952 | 1.3020 |

At the comparison point (tt 27 C), against kit_energy_ratio_min 1 (the gate) and kit_energy_ratio_target 1.5, and the ramp's fall at every step:

| cell | kit / ours | gate | target | energy falls at every ramp step |
|------|-----------:|------|--------|------|
| rs_ecrl_buf_1 | 1.2710 | met | missed | yes |
| rs_ecrl_and2_1 | 1.3507 | met | missed | yes |
| rs_ecrl_or2_1 | 1.3429 | met | missed | yes |
| rs_ecrl_xor2_1 | 2.4091 | met | met | yes |
| rs_ecrl_fa_1 | 1.4134 | met | missed | yes |

Energy per cycle in fJ against the ramp time of the trapezoid power-clock, FO4, tt 27 C (spec rise_time_sweep_ns):

| cell | 0.1 ns | 0.3 ns | 1 ns | 3 ns | 9.2 ns | 18.4 ns |
|------|------:|------:|------:|------:|------:|------:|
| rs_ecrl_buf_1 | 25.3496 | 21.2403 | 14.9849 | 11.0120 | 9.7691 | 9.6935 |
| rs_ecrl_and2_1 | 25.6548 | 21.2253 | 14.4407 | 9.4548 | 7.1390 | 6.4786 |
| rs_ecrl_or2_1 | 25.1603 | 20.5910 | 13.8103 | 8.9962 | 6.9079 | 6.4172 |
| rs_ecrl_xor2_1 | 42.9353 | 37.0598 | 26.8534 | 17.0628 | 11.5723 | 9.7938 |
| rs_ecrl_fa_1 | 205.2471 | 190.5135 | 157.1570 | 110.7869 | 68.4255 | 52.7597 |

![Energy per cycle against ramp time, each cell with the kit cell's energy at the same point](energy_ramp.svg)

<!-- end: made by `rotary sim energy-docs` -->

## Where the energy goes

Measured on the buffer under the comparison load at tt 27 C (FO4, sine),
cycle by cycle, from the waveforms of the energy bench's deck
(`rotary sim energy --cell rs_ecrl_buf_1 --corner tt --temp 27` writes it
into build/runs/energy/rs_ecrl_buf_1_fo4-sine_tt_027C/): the energy of each
window cycle (trough to trough of the DUT's phase) and the lowest voltage of
each rail in it.

| cycle of the window | X at the crest | before: fJ | before: lowest X / X_N (V) | mesh: fJ | mesh: lowest X / X_N (V) |
|---|---|---:|---|---:|---|
| 2 (X rises: the pair flips) | 1.80 | 19.57 | -0.34 / -0.10 | 13.98 | -0.26 / -0.08 |
| 3 (X stays high) | 1.80 | 0.62 | 0.43 / -0.28 | 0.67 | 0.48 / -0.23 |
| 4 (X falls: the pair flips) | 0.00 | 28.48 | -0.11 / -0.38 | 21.39 | -0.09 / -0.31 |
| 5 (X stays low) | 0.00 | 0.99 | -0.28 / 0.45 | 1.07 | -0.22 / 0.51 |
| mean of the 8 cycles | | 12.38 | | 9.26 | |

"before" is the layout of 4596539 (no mesh), "mesh" the layout of 7519db9.
A cycle that keeps the pair costs under 1.1 fJ; a cycle that flips it costs
14 to 28 fJ. The mechanism, seen in the waveforms of cycle 4: in cycle 3 X_N
is low; when its input falls in the hold phase X_N floats, and while X
recovers with PC the coupling between the two rails drags X_N to -0.28 V; when
X is pulled to ground in the wait phase, X_N goes on to -0.38 V. In cycle 4
X_N, the gate of X's pull-up, turns that pull-up on at PC = 0.4 to 0.5 V while X's
nFET holds X at ground, and PC drives current to ground until X_N has been
charged through its own pull-up, at PC = 1.0 V: 20 of the cycle's 28 fJ are
spent between PC = 0.47 and 1.0 V. In the mesh's cycle 4 X_N stops at -0.31 V
and the cycle costs 21 fJ. What is left is the same mechanism, smaller.

What each capacitor costs. The energy with one capacitor of the cell's
extraction deleted (in every copy of the deck: the driver, the DUT and the
four loads), at the same point, by running the bench's sine deck by hand on an
edited copy of the extraction and integrating v x i of the DUT's two sources
over the window as the bench does (the edits and the runs were made by hand
and are not in the repository; the layouts are those of the commits named):

| capacitor deleted | before (4596539): fJ | mesh (7519db9): fJ |
|---|---:|---:|
| none | 12.38 | 9.26 |
| X - X_N (pair, output; 0.284 / 0.228 fF) | 7.75 | 6.56 |
| A - A_N (pair, input; 0.068 / 0.060 fF) | 8.17 | 6.49 |
| A_N - X (input and output of opposite sense; 0.124 / 0.100 fF) | 10.48 | 7.92 |
| X_N - A (opposite sense; 0.046 fF) | 11.72 | |
| A - X (same sense; 0.203 / 0.186 fF) | 14.41 | 11.28 |
| A_N - X_N (same sense; 0.039 fF) | 12.76 | |
| X to ground (0.509 fF) | 13.16 | |
| X_N to ground (0.585 fF) | 12.77 | |
| A to ground (0.272 fF) | 13.21 | |
| every wiring capacitor of the cell | 6.88 | 6.88 |

The couplings that drag a floating rail are the costly ones: between the two
rails of a pair, and between an input and the output of the opposite sense
(the input rises while the rail its nFET pulls down floats). An input pair
counts in every copy it feeds: each load's A - A_N is another coupling on the
DUT's X - X_N. Capacitance to ground, and coupling between an input and the
output of the same sense (the new input rises just before the floating rail
must), lower the energy at this point: they shrink the coupling's share of
the floating rail's capacitance. AND2 and OR2 show the same: X - X_N deleted
takes AND2 from 8.99 to 6.49 fJ and OR2 from 8.60 to 5.22, A - A_N deleted
AND2 to 6.92 and OR2 to 7.39 (before). Wider pull-ups make the buffer worse
(0.55 um: +14 %, "Sizing" below). A lower well bias was not measured here:
spec [power_clock] fixes it at 1.8 V.

## Cutting it: the VGND mesh, and what else was measured

**The mesh** (docs/slice.md, "The VGND mesh"; src/cells/shield.rs) fills
every grid place the routing leaves free on li1 and met1 with ground, so that
a shape of VGND stands between wires that faced each other: Magic extracts the
coupling of two wires of one layer from the nearest shapes facing each other,
up to 8 um apart, and a VGND shape between takes it as capacitance to ground.
Each cell, before and after, at the comparison point (FO4, tt 27 C; kit / ours
against the gate kit_energy_ratio_min 1.0 and the target
kit_energy_ratio_target 1.5), with its area beside the kit cell's (SIZE of
the cells' LEF macros; the mesh adds no area):

| cell | area (um2) | kit cell, area (um2) | area / kit | before: ours (fJ), kit / ours | after: ours (fJ), kit / ours | gate | target |
|---|---:|---|---:|---|---|---|---|
| `rs_ecrl_buf_1` | 17.80 | sky130_fd_sc_hd__buf_1, 3.75 | 4.7 | 12.38, 0.9504 (gate missed) | 9.26, 1.2710 | met | missed |
| `rs_ecrl_and2_1` | 27.98 | sky130_fd_sc_hd__and2_1, 6.26 | 4.5 | 8.99, 0.8956 (gate missed) | 5.96, 1.3507 | met | missed |
| `rs_ecrl_or2_1` | 27.98 | sky130_fd_sc_hd__or2_1, 6.26 | 4.5 | 8.60, 0.9278 (gate missed) | 5.94, 1.3429 | met | missed |
| `rs_ecrl_xor2_1` | 43.23 | sky130_fd_sc_hd__xor2_1, 8.76 | 4.9 | 11.47, 1.9110 (gate met) | 9.10, 2.4091 | met | met |
| `rs_ecrl_fa_1` | 139.88 | sky130_fd_sc_hd__fa_1, 20.02 | 7.0 | 55.47, 1.2100 (gate met) | 47.49, 1.4134 | met | missed |

"before": reports/<cell>.json as committed at 4596539 (made by `rotary sim
report`, reports of 28b4efb). "after": `rotary sim report --cell <cell>` on
the layout of 7519db9, reports committed in c68bec6 (buffer, AND2, OR2, XOR2)
and b2f4996 (the adder); the kit cell's energy is the same in both. The
pair couplings of the extraction (fF, before -> after): buffer X-X_N 0.284 ->
0.228, A-A_N 0.068 -> 0.060; AND2 X-X_N 0.282 -> 0.153, A-A_N 0.066 -> 0.032,
B-B_N 0.113 -> 0.052; OR2 X-X_N 0.355 -> 0.204, A-A_N 0.033 -> 0.026, B-B_N
0.129 -> 0.052; XOR2 X-X_N 0.310 -> 0.297, A-A_N 0.258 -> 0.142, B-B_N 0.302 ->
0.302; adder S-S_N 0.320 -> 0.190, CO-CO_N 0.660 -> 0.270, A-A_N
0.435 -> 0.184, B-B_N 0.464 -> 0.296, CI-CI_N 0.096 -> 0.059. The energy now
falls at every step of the ramp sweep for every cell (it rose for the buffer, AND2 and OR2 on the long ramps before). The
cells still under the target are rows of UNMET.md with their figures.

**Mesh variants** (each cell drawn and extracted again, the sine deck at tt
27 C; by hand, not in the repository), fJ:

| variant | buffer | AND2 | OR2 | XOR2 | adder |
|---|---:|---:|---:|---:|---:|
| no mesh (4596539) | 12.38 | 8.99 | 8.60 | 11.47 | 55.47 |
| VGND straps up the VGND node columns, and one met1 run per free track from them | 10.59 | 6.67 | 6.72 | 11.39 | 45.53 |
| the mesh, li1 only | 9.57 | 7.50 | 7.02 | 11.18 | 51.19 |
| the mesh, met1 keeping a free track from every other net | 9.45 | 7.91 | 7.29 | 11.20 | 55.38 |
| the mesh, met1 keeping a free track from the inputs | 9.37 | 7.28 | 6.32 | 11.06 | 52.20 |
| the mesh (adopted) | 9.26 | 5.96 | 5.94 | 9.10 | 47.49 |

The straps-and-runs variant is better for the adder alone: the adder's inputs
reach many gates along its 18.7 um strip, and capacitance to ground on them
costs energy there (the adder with the mesh, A's and A_N's capacitance to
ground scaled by 0.7 in the extraction: 43.31 fJ). The mesh is better for the other
four by 10 to 20 %; it is adopted for all.

**Sizing** (device sizes changed in the mesh's extraction, its wiring kept; the
sine deck at tt 27 C by hand), fJ:

| pull-up W/L, pull-down W/L (um) | buffer | AND2 | OR2 | XOR2 |
|---|---:|---:|---:|---:|
| 0.42/0.15, 0.42/0.15 (the schematics) | 9.26 | 5.96 | 5.94 | 9.10 |
| 0.42/0.18, 0.42/0.15 | 9.39 | 6.31 | 6.25 | 10.06 |
| 0.42/0.25, 0.42/0.15 | 10.01 | 6.94 | 6.60 | 11.82 |
| 0.55/0.15, 0.42/0.15 | 10.54 | 6.57 | 6.53 | 9.07 |
| 0.42/0.15, 0.55/0.15 | 9.54 | 6.37 | 6.36 | 9.60 |
| 0.42/0.15, 0.42/0.25 | 9.12 | 6.16 | 6.12 | 9.27 |
| 0.42/0.15, 0.42/0.35 | 9.59 | 6.70 | 6.68 | 9.57 |

Minimum size is best or within 1.5 % (the buffer's pull-downs at L = 0.25 um:
-1.5 %; XOR2's pull-ups at W = 0.55 um: -0.3 %), so no size changed.

**The placement objective.** Terms that charge the two rails of each pair (and
the inputs and outputs of opposite sense) per column that their wires face each
other on one layer, at Magic's coupling for their distance, with input pairs
weighted by the fanout of the comparison load, and heavier weights on the
gate poly of the pull-ups (which runs beside the other rail's strap), were
tried at 19 sets of weights on the four small cells with the mesh. None was
clearly better: the sum of the four cells' energies ranged from 29.91 to
32.48 fJ against 30.26 fJ with the objective unchanged. The best set took OR2
from 5.94 to 5.41 fJ and AND2 and XOR2 up by 1 %; most moved one cell down by
a few % and another up by up to 32 % (the terms see wires facing each other,
not what the mesh will put between them). On the adder,
a heavier weight on the inputs' wire length left every fixed order out of its
work limit, and the whole model undecided. The objective is unchanged: 64 x
width plus the length of every wire (docs/slice.md, "The placement model").
The adder's one-strip template keeps its inputs long (18.7 um); putting its
pull-down trees in two strips was not tried (the band holds no room for a
second strip at the library pitch, and the pitch is the library's).

## Definitions

These are the contract between the two benches. Every time below is from the
start of the run; T = 73.746 ns (spec [power_clock]), A = 1.8 V, phase k's
50 % rising crossing is at T/4 + kT/4 + nT in cycle n (spec [sdc]), its trough
at kT/4 + nT and its crest at T/2 + kT/4 + nT.

### Our cell: the comparison load (FO4)

The circuit, for a logic cell with inputs I0..Im and outputs Q0..Qp, on the
cell's extraction with parasitics at the point's corner
(build/pex/<corner>/<cell>.spice), with the data of the chain's stimulus file
(tests/cases/sim/<cell>_chain.txt, docs/chain.md):

- the driver: a copy of the cell on phase 1, every input (I0 too) an ideal
  dual-rail signal with stage 1's data on phase 0 (true rail = bit x V_0(t),
  complement = (1 - bit) x V_0(t), the bit changing at phase 0's troughs);
  each of its outputs but Q0 drives the first input pair of a held copy on
  phase 2;
- the DUT: a copy of the cell on phase 2, its first input pair the driver's
  Q0 pair, every other input an ideal dual-rail signal with stage 2's data on
  phase 1;
- the load: each output pair of the DUT drives the first input pair (I0,
  I0_N) of 4 held copies on phase 3 (spec [energy].comparison_load);
- a held copy's other inputs are held at the stimulus file's `held` values
  (a held 1: the true rail follows the phase before the copy's, the
  complement is 0; a held 0 the other way round); its outputs are open;
- sources: the DUT has a power-clock source of its own and a VPB source of
  its own (DC at spec [power_clock].well_bias_v); every other copy is on
  other sources, which are not counted.

The energy: the integral of v x i delivered by the DUT's power-clock source
plus that of its VPB source, from phase 2's trough of the first window cycle
to its trough after the last (w0 T + T/2 to w1 T + T/2, the file's `window`
w0..w1), divided by w1 - w0. fJ per cycle. The run stops at the end of the
window. The DUT's outputs are read at every crest of phase 2 and must agree
with the spec's function of the DUT's input vector (a 1 when the true rail is
ahead of the complement by more than A/2, a 0 the other way round); a run
where they do not is an error, never a figure.

The power-clock has one of two shapes:

- sine (the library's clock): phase k = A/2 (1 - cos(2 pi t / T - k pi/2));
  measured at every CI point (tt, ss x -40, 27, 125 C);
- trapezoid with ramp time r (spec [energy].rise_time_sweep_ns): phase k
  rises linearly from 0 to A in r, centred on its 50 % rising crossing, stays
  at A, falls linearly in r centred on its 50 % falling crossing
  (3T/4 + kT/4 + nT), and stays at 0 until the next rise: ngspice
  PULSE(0 A T/4 + kT/4 - r/2, r, r, T/2 - r, T). Its troughs, crests and 50 %
  crossings are the sine's, so the same data and the same reads apply.
  Measured at the comparison point (spec [energy].comparison_point, tt 27 C)
  for every r of the sweep. The ideal signals follow the trapezoid of their
  phase.

### The kit cell (spec [energy].kit_same_function)

- The netlist: the kit cell extracted by Magic from the kit's own GDS with
  the point's corner style (spec [corners].rc), capacitance only, cthresh 0
  (build/pex/<corner>/kit/<kit cell>.spice), as our cells are.
- Pins: the kit's inputs in the order of its Liberty file (tt_025C_1v80)
  stand for our inputs in the spec's order; each of our outputs is the kit
  output whose Liberty function equals ours over every input vector
  (crate::kit::cell; adder: CI = CIN, S = SUM, CO = COUT).
- The DUT: VPWR and VPB on a DC source of its own at spec
  [energy].kit_supply_v; VGND and VNB at 0.
- Its inputs: each through a kit inverter (sky130_fd_sc_hd__inv_1, extracted
  the same way) on a supply of its own, whose input is an ideal signal at the
  complement of the bit, changing linearly in 100 ps from the 50 % rising
  crossing of phase 2 in each cycle (3T/4 + nT); the bits are stage 2's of
  the stimulus file, cycle by cycle, so the kit cell sees the same vectors in
  the same window as our DUT.
- The load: each output drives input I0 of 4 copies of the kit cell on a
  supply of their own, their other inputs held at the file's `held` values
  (1 = that supply, 0 = ground), their outputs open.
- The energy: the integral of v x i of the DUT's supply over the same window
  (w0 T + T/2 to w1 T + T/2), divided by w1 - w0. Its outputs, read 1 ns
  before each cycle's end ((n + 1) T + T/2 - 1 ns), must agree with the
  function (above 0.9 x the supply for a 1, below 0.1 x for a 0), or the run
  is an error.
- Measured at every CI point, with the point's corner models and
  temperature, both supplies at spec [energy].kit_supply_v.

### The ratio and the gates

- kit ratio = kit energy / our FO4 energy (sine) at the same point. Reported
  at every CI point.
- Gate (spec [energy].kit_energy_ratio_min, 1.0): at the comparison point,
  every logic cell that has a kit cell of the same function; a cell below it
  saves no energy. Target (kit_energy_ratio_target, 1.5): a cell below it is
  reported as missing the target. Both are the figure `energy-vs-kit/<cell>`
  of UNMET.md (points `gate` and `target`), judged on the reported figures,
  which the independent bench measures again in the same test.
- Ramp (spec [energy].ramp_test_load, "falls"): for each step of the sweep
  the energy at the longer ramp minus the one at the shorter must be below 0
  (a rise of any size, or no change, is a miss; at the reports' resolution of
  0.0001 fJ, a fall of one last digit is met): the figure
  `energy-vs-ramp/<cell>`, a point per step, in fJ.

## The energy bench (src/bench/energy.rs)

`rotary sim energy [--cell c]` (`make energy`) runs it and prints the
figures; `rotary sim report` runs it after the chain and writes the figures
into reports/<cell>.json ("energy_fo4_fj_per_cycle", "kit_cell",
"kit_energy_fj_per_cycle" and "kit_ratio" at every point, "energy_vs_ramp")
and .md. Per cell: one ngspice run per corner for our FO4 on the sine (its
three temperatures in one run, the models loaded once), one per ramp time at
the comparison point, one per corner for the kit cell; two at a time, each in
build/runs/energy/<name>. Every figure is read from the run's waveforms
(wrdata). `--corner/--temp` (one CI point), `--rise-ns` (some ramps of the
sweep) and `--max-step-ps` are for studies like the one below.

How it reads the definitions above:

- The circuits are built from the chain's parts (chain::Circuit): every copy
  but the DUT is on sources of its own per phase (pcl0..pcl3, and a VPB
  source), the ideal signals and held 1s follow unloaded phase sources
  (pc0..pc3); the DUT is on pcdut and vpbdut. The trapezoid is the PULSE of
  the definition with every number written to its last digit: rounded to 10
  digits, the 18.4 ns trapezoid stopped with "Timestep too small" at a corner
  (ngspice-45). A run that ends before the window does is an error quoting
  ngspice's message.
- The run stops 10 ps after the window's end (so that the end is inside the
  run as wrdata writes times, to 9 digits).
- The energy of a source is the sum over the steps between time points of
  the step's mean voltage times the charge ngspice's trapezoidal integration
  moved in it (the mean of its two currents), the window's ends interpolated.
  After a corner of a source (a trapezoid's ramp) the trapezoidal rule's
  currents at the time points swing about their true value; the charge of a
  step does not. The plain mean of v x i at the time points put the buffer's
  0.1 ns trapezoid 2.7 % over a run at a largest step of 2 ps; this sum
  0.13 %. On the sine and on a DC supply the two agree.
- Time points (the breakpoints of a PWL source of their own, each half a
  step off any corner of the deck's sources: a time point within a rounding
  error of another corner stops ngspice):
  - the kit cell switches within a few 100 ps of each input change, faster
    than ngspice's error control follows: a point every 10 ps from 0.1 ns
    before to 1.5 ns after each change. Without them the buffer's kit energy
    came out 0.9 % under to 0.4 % over a run at 2 ps, depending on the step,
    and the adder's 1.6 % over (68.22 against 67.12 fJ at tt 27 C);
  - on a trapezoid our DUT charges its outputs within each ramp of its
    phase: m = min(r / 10 ps, 100) steps of r / m over each ramp, the same
    steps from 0.1 ns before it to 2 ns after it. Without them, at 300 ps,
    the buffer's 0.3, 1 and 3 ns trapezoids came out 8 %, 16 % and 4 % under
    a run at 10 ps;
  - the sine has none.
- Largest step: 300 ps (`energy::MAX_STEP_S`), and on a trapezoid no more
  than its ramp time.

Step study at tt 27 C, in fJ per cycle. The buffer: `rotary sim energy --cell
rs_ecrl_buf_1 --corner tt --temp 27 --max-step-ps <s>` at 300 ps (the bench)
and 10 ps, commit b192778 (25 and 89 CPU-s):

| figure | bench (300 ps) | 10 ps | difference |
|--------|---------------:|------:|-----------:|
| FO4, sine | 12.3808 | 12.4191 | -0.31 % |
| FO4, 0.1 ns trapezoid (100 ps) | 23.0523 | 23.0254 | +0.12 % |
| FO4, 0.3 ns trapezoid | 19.3349 | 19.3885 | -0.28 % |
| FO4, 1 ns trapezoid | 14.0400 | 14.0433 | -0.02 % |
| FO4, 3 ns trapezoid | 11.0383 | 11.0366 | +0.02 % |
| FO4, 9.2 ns trapezoid | 11.0695 | 11.0586 | +0.10 % |
| FO4, 18.4 ns trapezoid | 12.2085 | 12.2018 | +0.05 % |
| kit buf_1 | 11.7669 | 11.7669 | 0.00 % |

A run at 2 ps of the buffer's sine deck by hand (the run folder's deck with
the step edited, the energy summed the same way) gave 12.4151 fJ, of its
0.1 ns trapezoid deck (before the ramp's time points) 23.0245 fJ.

The adder: `rotary sim energy --cell rs_ecrl_fa_1 --corner tt --temp 27
--rise-ns 0.1 --max-step-ps <s>` at commit 1223fdc (no ramp time points yet;
the trapezoid at the step given), 177, 312 and 1208 CPU-s at 300, 100 and
20 ps:

| figure | 300 ps | 100 ps | 20 ps |
|--------|-------:|-------:|------:|
| FO4, sine | 55.4713 | 55.5345 | 55.5416 |
| FO4, 0.1 ns trapezoid | 200.3571 | 198.9612 | 199.0639 |
| kit fa_1 | 67.1196 | 67.1196 | 67.1196 |

So the bench's sine figure is 0.13 % under the 20 ps run, the kit's the same,
and the 0.1 ns trapezoid (now at 100 ps with the ramp's points) within
0.05 % of it. The adder's other ramps were not run at a finer step (a run at
20 ps costs about 400 CPU-s each); the buffer's are the check of the ramp's
time points.

Cost of `rotary sim report --cell <c>` (commit of the reports, the CPU of
the energy runs as the bench prints it: its ngspice children's user +
system time from /proc/self/stat; the whole command under /usr/bin/time,
which also runs the chain), on this machine with other work beside it:

| cell | energy runs | CPU s of the energy runs | CPU s of the whole report (user + sys) |
|------|------------:|-------------------------:|---------------------------------------:|
| rs_ecrl_buf_1 | 10 | 30 | 35 |
| rs_ecrl_and2_1 | 10 | 78 | 94 |
| rs_ecrl_or2_1 | 10 | 88 | 107 |
| rs_ecrl_xor2_1 | 10 | 103 | 118 |
| rs_ecrl_fa_1 | 10 | 2167 | 2413 |

(Reports of commit 28b4efb, made with the code of b192778.) The adder is nearly
all of it: eleven copies over 66 cycles, and on the trapezoids the time points
through 132 ramps; at 300 ps without those points its energy runs took 1103
CPU-s (commit cd30c85).

## The independent bench (src/indep/energy.rs)

`src/indep/energy.rs` builds both circuits again from the definitions above,
with no code of src/bench (it reads the spec, the kit's facts in
crate::kit::cell, the netlists it is given and the stimulus file, with the
independent bench's own reader), and `tests/sim_energy.rs` compares its
figures with every energy figure of reports/<cell>.json within spec
[tolerance].independent_sim_rel, as points `<point>/report/<figure>` and
`tt_027C/report/energy_vs_ramp/<r>ns` of the UNMET figure
`independent-sim/<cell>` (those points are judged there, the chain's and the
Liberty file's in tests/sim_indep.rs). The same test judges the gates
(`energy-vs-kit/<cell>`, `energy-vs-ramp/<cell>`) on the reported figures.

How it runs:

* Ours: the copies and sources of "Our cell" above; the ideal signals are
  B-sources, bit x V_p(t) and (1 - bit) x V_p(t), with V_p a source of the
  phase's shape that no copy draws from and the bit stepping by `u(time - t)`
  at the phase's troughs. The trapezoid is written as a PWL of the PULSE's
  waveform: with PULSE sources, phase k's fall starts where phase k + 2's rise
  starts, the two breakpoints a rounding error apart, and ngspice stopped
  with "timestep too small" (the buffer at a 20 ps step); the PWL prints each
  corner (m T/4 -+ r/2) in the same digits for both phases.
* The kit cell: the kit cell's and the inverter's extractions, each port by
  its name in the kit's port order; the inverters' inputs a PWL.
* `wrdata` writes every time point of the DUT's outputs and of -v i of the
  counted sources; Rust integrates (trapezoids, the window's ends
  interpolated) and reads the outputs, linear between time points.
* The three temperatures of a corner are one ngspice run (`option temp=`
  before each transient); each ramp time is a run of its own. 50 runs in all
  for the five cells, two at a time (`indep::workers()`), the longest first.

**Step.** Ours: 500 ps largest step since 3f4b233 (300 ps before it: "Fewer
again" below), reltol 1e-3 (1e-4 moved no figure by
more than 0.1 %: ngspice's error control does not place the steps here), and
with a trapezoid time points of a PWL of their own, whose corners ngspice must
step on: where the ramp time r is at most 5 x 500 ps, every r/5 across
each ramp of the DUT's power-clock and for 5 r after it (most of a short
ramp's energy is spent there: without them the buffer's energy at 0.1 ns came
out 2.7 % high, 23.67 against 23.04 fJ; the other phases' ramps moved it by
less than 0.1 %); with longer ramps every 200 ps from 1 ns before the DUT's
50 % rising crossing to 2 ns after it, where its latch resolves (without them
the buffer at 9.2 ns came out 0.94 % low). Until 5ca51e0 these were every
r/20 (r under 20 x 300 ps) and every 50 ps, until 3f4b233 every r/10 (r up
to 3 ns) and every 100 ps; the table below was measured with the first, and
each change is measured after it. The sine needs neither (0.33 % low
without). The kit cell: 1 ns largest step, reltol 1e-4 (at 1e-3 the adder's
energy came out 1.7 % high, 68.27 against 67.12 fJ; at 1e-5 0.04 % high, at
twice the CPU). Against fine-step runs at tt 27 C (2026-12-18, this machine,
the committed layout, reltol 1e-3; % of the fine run's figure; CPU s of one
transient):

| run | this bench | fine run | difference | CPU s (bench / fine) |
|-----|-----------:|---------:|-----------:|---------------------:|
| buffer, FO4 sine | 12.3776 | 12.4191 (10 ps) | -0.33 % | 0.8 / 9.1 |
| buffer, FO4 0.1 ns | 23.0786 | 23.0400 (5 ps) | +0.17 % | 2.5 / 16.9 |
| buffer, FO4 0.3 ns | 19.4281 | 19.4000 (10 ps) | +0.14 % | 2.5 / 8.6 |
| buffer, FO4 1 ns | 13.9797 | 14.0446 (5 ps) | -0.46 % | 2.4 / 17.8 |
| buffer, FO4 3 ns | 11.0469 | 11.0365 (10 ps) | +0.09 % | 2.4 / 8.9 |
| buffer, FO4 9.2 ns | 11.1235 | 11.0588 (5 ps) | +0.59 % | 1.8 / 19.1 |
| buffer, FO4 18.4 ns | 12.1907 | 12.2020 (10 ps) | -0.09 % | 2.1 / 9.8 |
| buffer, kit cell | 11.7892 | 11.7661 (5 ps) | +0.20 % | 1.3 / 20.0 |
| adder, FO4 sine | 55.4750 | 55.5416 (20 ps) | -0.12 % | 33.6 / 428.5 |
| adder, FO4 0.1 ns | 199.4932 | 199.1461 (20 ps) | +0.17 % | 167.6 / 595.2 |
| adder, FO4 18.4 ns | 58.5586 | 58.5382 (20 ps) | +0.03 % | 77.9 / 445.0 |
| adder, kit cell | 67.3532 | 67.1226 (20 ps) | +0.34 % | 14.9 / 330.8 |

**Fewer time points** (after 5ca51e0). ngspice takes about four steps
between two time points it must hit: the adder's 1 ns ramp took 84 886 time
points with its 16 000 and 17 831 without them. Every r/10 instead of r/20,
and every 100 ps instead of 50 ps on the long ramps, on the meshed layout at
tt 27 C: the decks tests/sim_energy.rs wrote at 5ca51e0, their time points
thinned by a script outside the repository and run with `ngspice -b`; energy
of the two counted sources from 2.5 T to the end, fJ (trapezoids over the
written points), the runs' time points in brackets; the fine runs with no
time points of their own and the largest step given:

| run | r/20, 50 ps | r/10, 100 ps | fine run | r/20 against fine | r/10 against fine |
|-----|------------:|-------------:|---------:|------------------:|------------------:|
| buffer, 0.1 ns | 203.156 (13 568) | 203.244 (8 241) | 202.687 (5 ps) | +0.23 % | +0.27 % |
| buffer, 0.3 ns | 170.969 (13 357) | 170.942 (8 011) | 170.328 (5 ps) | +0.38 % | +0.36 % |
| buffer, 1 ns | 120.157 (13 006) | 120.151 (7 710) | 120.360 (5 ps) | -0.17 % | -0.17 % |
| buffer, 3 ns | 88.313 (12 209) | 87.835 (6 892) | 88.153 (5 ps) | +0.18 % | -0.36 % |
| buffer, 9.2 ns | 78.418 (5 461) | 78.384 (4 137) | 77.971 (5 ps) | +0.57 % | +0.53 % |
| buffer, 18.4 ns | 77.424 (5 629) | 77.411 (4 301) | 77.495 (5 ps) | -0.09 % | -0.11 % |
| adder, 0.1 ns | 13150.06 (88 796) | 13151.68 (53 469) | 13155.95 (20 ps) | -0.04 % | -0.03 % |
| adder, 1 ns | 10031.60 (84 886) | 10037.11 (49 993) | 10055.45 (20 ps) | -0.24 % | -0.18 % |
| adder, 9.2 ns | 4381.85 (35 230) | 4381.33 (26 485) | | | |

Keeping the points every r/20 but only for one r after the ramp cost the
adder 0.4 % at 0.1 ns (13204.27), so the 5 r stay. In the bench's own run
(`cargo test --release --test sim_energy` after the change, 8 ngspice at a
time) the adder's six ramps took 53 469, 52 554, 49 993, 44 748, 26 485 and
27 557 time points (0.1 to 18.4 ns), 38 % fewer than before, and every
figure of every report still agreed within independent_sim_rel.

**Fewer again** (after 3f4b233): every r/5 (so the 3 ns ramp now takes the
points around the switching) and every 200 ps around the switching, for the
CI's time. Measured by a scratch program outside the repository that calls
`indep::energy::measure_fo4` for one cell and ramp, built in two worktrees of
3f4b233, one with the two constants changed, at tt 27 C, 2026-12-19, six to
eight ngspice at a time on this 8-core machine (fJ/cycle as the bench
reports them, time points in brackets; ngspice's own CPU s):

| run | r/10, 100 ps | r/5, 200 ps | difference | CPU s (before / after) |
|-----|-------------:|------------:|-----------:|-----------------------:|
| adder, 0.1 ns | 205.4949 (53 469) | 205.5795 (35 871) | +0.04 % | 384.1 / 292.8 |
| adder, 1 ns | 156.8298 (49 993) | 157.0138 (32 540) | +0.12 % | 350.9 / 260.8 |
| adder, 3 ns | 110.8628 (44 748) | 110.7902 (22 120) | -0.07 % | 298.8 / 181.2 |
| adder, 9.2 ns | 68.4583 (26 485) | 68.4151 (22 229) | -0.06 % | 232.4 / 195.2 |
| buffer, 0.1 ns | 25.4051 (8 241) | 25.4393 (5 551) | +0.13 % | 4.6 / 4.2 |
| buffer, 3 ns | 10.9792 (6 892) | 10.9731 (3 472) | -0.06 % | 4.7 / 3.7 |
| buffer, 9.2 ns | 9.7980 (4 137) | 9.7788 (3 490) | -0.20 % | 3.7 / 4.2 |

Every figure moved by at most 0.2 %, within the fine runs' spread above, for
a quarter less CPU on the adder's ramps up to 1 ns, two fifths at 3 ns (now
with the points around the switching) and a sixth at 9.2 ns.

Then the largest step, 500 ps instead of 300 ps, both with the time points
above (the same program, a third worktree of 3f4b233; the three temperatures
of the sine are one run, its CPU shared out evenly):

| run | 300 ps | 500 ps | difference | CPU s (300 / 500 ps) |
|-----|-------:|-------:|-----------:|---------------------:|
| adder, sine, tt -40 / 27 / 125 C | 52.5272 / 47.4917 / 41.2911 (16 357) | 52.4719 / 47.4351 / 41.2399 (9 818) | -0.11 / -0.12 / -0.12 % | 299.1 / 212.7 |
| adder, 1 ns | 157.0138 (32 540) | 157.0595 (27 228) | +0.03 % | 260.8 / 174.1 |
| adder, 18.4 ns | 52.7524 (23 180) | 52.7445 (17 060) | -0.02 % | 163.7 / 118.5 |
| XOR2, sine, tt -40 / 27 / 125 C | 9.9875 / 9.1005 / 7.1523 (4 558) | 9.9582 / 9.0746 / 7.1354 (2 741) | -0.29 / -0.28 / -0.24 % | 13.2 / 9.6 |
| buffer, sine, tt -40 / 27 / 125 C | 10.3605 / 9.2576 / 6.1586 (2 591) | 10.2845 / 9.2107 / 6.1222 (1 559) | -0.73 / -0.51 / -0.59 % | 5.1 / 4.2 |

The sine's energy comes out lower at the larger step (the buffer's most:
with the 0.33 % it was below a 10 ps run at 300 ps, about 1 % now), the
ramps' moves by less than 0.05 %; against independent_sim_rel (5 %) the
comparison keeps its margin, for about 30 % less CPU on the adder.

**One load copy, three mirrored** (after 3f4b233). Each output pair's load of
four copies is one copy fed through a 0 V source on each rail, and a
current-controlled source on each rail that draws three times that copy's
current (the four copies are identical, on the same inputs and supplies: they
draw the same current); the kit cell's loads the same way. The DUT sees the
same load, and the run simulates 5 copies of the adder instead of 11 (the kit's
adder: 3 instead of 9). Against the circuit with every copy (the same program
and a second one that calls `indep::energy::measure_kit`, built in a worktree
of 3f4b233 with the two steps above and one of 44dd0a0 with the mirror; tt;
fJ/cycle; ngspice CPU s of one temperature of the run, six to eight ngspice
at a time):

| run | every copy | one copy, mirrored | difference | CPU s (every copy / mirrored) |
|-----|-----------:|-------------------:|-----------:|------------------------------:|
| adder, sine, -40 / 27 / 125 C | 52.4719 / 47.4351 / 41.2399 | 52.4718 / 47.4377 / 41.2383 | < 0.01 % | 70.9 / 28.9 |
| adder, 0.1 ns | 205.5845 | 205.5845 | < 0.01 % | 218.1 / 74.7 |
| adder's kit cell, -40 / 27 / 125 C | 66.2759 / 67.3532 / 69.4128 | 66.2747 / 67.3534 / 69.4128 | < 0.01 % | 43.3 / 11.6 |
| XOR2, sine, -40 / 27 / 125 C | 9.9582 / 9.0746 / 7.1354 | 9.9598 / 9.0747 / 7.1354 | +0.02 % at -40 C | 3.2 / 2.0 |
| buffer, sine, -40 / 27 / 125 C | 10.2845 / 9.2107 / 6.1222 | 10.2846 / 9.2108 / 6.1222 | < 0.01 % | 1.4 / 1.2 |
| buffer, 0.1 ns | 25.4409 | 25.4411 | < 0.01 % | 4.1 / 3.4 |
| buffer's kit cell, -40 / 27 / 125 C | 11.5384 / 11.7892 / 12.1907 | 11.5384 / 11.7892 / 12.1907 | 0 | 1.1 / 1.0 |

The figures are those of the full circuit to the solver's tolerance, for 60
to 75 % less CPU on the adder.

The fine runs converge: the buffer's at 10 and 5 ps differ by 0.03 % at a
0.1 ns ramp and by less than 0.01 % at 1 and 9.2 ns. Its kit cell at 20 ps
gave 11.8131 fJ, 0.4 % above its 5 ps run: the kit's figures are known to
about that. Time points every 25 ps instead of 50 ps around the switching
moved the buffer's 1 ns figure to +0.15 % and left the 9.2 ns one at +0.5 %,
for 20 to 40 % more CPU.

**Cost** (ngspice CPU s of the whole `tests/sim_energy.rs` bench, user + sys
from the shell's `times` around each run, a run's CPU shared out evenly
between its temperatures; two ngspice at a time on a machine shared with
other work, 2026-12-18, 11 minutes on two cores):

| cell | FO4 sine, 6 points | FO4 ramps, 6 runs | kit cell, 6 points | all |
|------|-------------------:|------------------:|-------------------:|----:|
| buffer | 4.6 | 14.5 | 2.9 | 22.0 |
| AND2 | 8.7 | 30.3 | 4.4 | 43.4 |
| OR2 | 9.1 | 29.5 | 4.2 | 42.8 |
| XOR2 | 10.2 | 34.3 | 5.3 | 49.9 |
| adder | 216.1 | 792.8 | 86.1 | 1095.0 |
| all | | | | 1253.1 (20.9 min) |

The adder is 87 % of it: its four ramps with time points on them (0.1 to
3 ns, 135 to 181 s each, 80 000 to 89 000 time points over its 66 cycles)
52 %, its two long ramps (69 and 72 s) 11 %, its sine 17 %.

The same bench costs more on a busier machine, with no change of its decks or
of the circuit: in the CI runs of 58d2379 pinned to two cores (`taskset -c
0,1 bash .ci/run`, 2026-12-18), the adder's ramps took 1409 CPU-s and its kit
cell, whose deck the VGND mesh does not touch, 128 CPU-s where the table has
86.1; one 1 ns ramp deck of the adder took 220 s alone on an idle machine and
323 s in CI, the old layout's extraction 232 s in the same deck beside it.
Since 5ca51e0 every deck stores only the vectors it writes (`.save`): ngspice
otherwise keeps every node and branch at every time point, 880 MB for that
deck (240 MB with `.save`), and it ran 9 % faster so, its written waveforms
byte for byte the same.
