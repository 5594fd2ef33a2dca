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
(not made yet: the reports do not hold the energy figures)
<!-- end: made by `rotary sim energy-docs` -->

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
