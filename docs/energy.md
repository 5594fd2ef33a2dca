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
  (a rise of any size, or no change, is a miss): the figure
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
- The kit cell switches within a few 100 ps of each input change, faster
  than ngspice's error control follows: a source of time points gives one
  every 10 ps from 0.1 ns before to 1.5 ns after each change (half a step off
  the inputs' corners: a time point within a rounding error of another
  corner stops ngspice). Without them the buffer's kit energy came out 0.9 %
  under to 0.4 % over a run at 2 ps, depending on the step, and the adder's
  1.6 % over (68.22 against 67.12 fJ at tt 27 C).
- Largest step: 300 ps (`energy::MAX_STEP_S`), and on a trapezoid no more
  than its ramp time.

Step study, tt 27 C (`rotary sim energy --cell <c> --corner tt --temp 27
--rise-ns 0.1 --max-step-ps <s>`, commit 1223fdc, where the trapezoid still
ran at the step given; the 2 ps column: the buffer's run folders' decks run by
hand with the step edited, the energy summed the same way), in fJ per cycle:

| figure | 300 ps | 100 ps | 20 ps | 2 ps | bench now (step) | its difference |
|--------|-------:|-------:|------:|-----:|--------------------|---------------:|
| buffer FO4, sine | 12.3808 | 12.4107 | 12.4205 | 12.4151 | 12.3808 (300 ps) | -0.28 % (2 ps) |
| buffer FO4, 0.1 ns trapezoid | 23.0550 | 23.0236 | 22.9725 | 23.0245 | 23.0236 (100 ps) | -0.00 % (2 ps) |
| kit buf_1 | 11.7669 | 11.7669 | 11.7669 | 11.7658 | 11.7669 (300 ps) | +0.01 % (2 ps) |
| adder FO4, sine | 55.4713 | 55.5345 | 55.5416 | - | 55.4713 (300 ps) | -0.13 % (20 ps) |
| adder FO4, 0.1 ns trapezoid | 200.3571 | 198.9612 | 199.0639 | - | 198.9612 (100 ps) | -0.05 % (20 ps) |
| kit fa_1 | 67.1196 | 67.1196 | 67.1196 | - | 67.1196 (300 ps) | 0.00 % (20 ps) |

The adder's 0.3 ns trapezoid at 300 ps (the bench's step there) is 184.6476
fJ, at 100 ps 184.0170 (+0.34 %). CPU seconds of those three runs (user, the
whole command, /usr/bin/time): buffer 4.4, 6.9, 17.5 s; adder 177, 312,
1208 s at 300, 100, 20 ps.

Measured with `rotary sim report --cell <c>` (commit cd30c85 for the adder,
and likewise for the others, after the merge of main; /usr/bin/time on the
command, which also runs the chain; the energy runs' own CPU is the
bench's printout, the user + system time of its ngspice children from
/proc/self/stat), on this machine with other work beside it:

| cell | energy runs | CPU s of the energy runs | CPU s of the whole report |
|------|------------:|-------------------------:|--------------------------:|
| rs_ecrl_fa_1 | 10 | 1103 | 1360 |
