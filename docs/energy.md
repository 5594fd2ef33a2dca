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

From reports/<cell>.json as committed at 3974be7 (`rotary sim report`), by `rotary sim energy-docs`.

Energy per cycle in fJ, FO4 (the comparison load), our cells on the sine power-clock, the kit cells at 1.8 V DC:

| cell | kit cell | corner | temp (C) | ours (fJ) | kit (fJ) | kit / ours |
|------|----------|--------|---------:|----------:|---------:|-----------:|
| rs_ecrl_buf_1 | sky130_fd_sc_hd__buf_1 | tt | -40 | 13.6408 | 11.5444 | 0.8463 |
| rs_ecrl_buf_1 | sky130_fd_sc_hd__buf_1 | tt | 27 | 12.3808 | 11.7669 | 0.9504 |
| rs_ecrl_buf_1 | sky130_fd_sc_hd__buf_1 | tt | 125 | 5.9636 | 12.1085 | 2.0304 |
| rs_ecrl_buf_1 | sky130_fd_sc_hd__buf_1 | ss | -40 | 12.8911 | 11.9562 | 0.9275 |
| rs_ecrl_buf_1 | sky130_fd_sc_hd__buf_1 | ss | 27 | 11.8897 | 12.1718 | 1.0237 |
| rs_ecrl_buf_1 | sky130_fd_sc_hd__buf_1 | ss | 125 | 8.0463 | 12.4910 | 1.5524 |
| rs_ecrl_and2_1 | sky130_fd_sc_hd__and2_1 | tt | -40 | 11.3169 | 7.9045 | 0.6985 |
| rs_ecrl_and2_1 | sky130_fd_sc_hd__and2_1 | tt | 27 | 8.9906 | 8.0519 | 0.8956 |
| rs_ecrl_and2_1 | sky130_fd_sc_hd__and2_1 | tt | 125 | 4.1920 | 8.2847 | 1.9763 |
| rs_ecrl_and2_1 | sky130_fd_sc_hd__and2_1 | ss | -40 | 10.6064 | 8.2755 | 0.7802 |
| rs_ecrl_and2_1 | sky130_fd_sc_hd__and2_1 | ss | 27 | 9.8488 | 8.4100 | 0.8539 |
| rs_ecrl_and2_1 | sky130_fd_sc_hd__and2_1 | ss | 125 | 5.9381 | 8.6122 | 1.4503 |
| rs_ecrl_or2_1 | sky130_fd_sc_hd__or2_1 | tt | -40 | 8.7932 | 7.8207 | 0.8894 |
| rs_ecrl_or2_1 | sky130_fd_sc_hd__or2_1 | tt | 27 | 8.5966 | 7.9763 | 0.9278 |
| rs_ecrl_or2_1 | sky130_fd_sc_hd__or2_1 | tt | 125 | 4.2820 | 8.2473 | 1.9260 |
| rs_ecrl_or2_1 | sky130_fd_sc_hd__or2_1 | ss | -40 | 8.3055 | 8.0010 | 0.9633 |
| rs_ecrl_or2_1 | sky130_fd_sc_hd__or2_1 | ss | 27 | 7.9468 | 8.1376 | 1.0240 |
| rs_ecrl_or2_1 | sky130_fd_sc_hd__or2_1 | ss | 125 | 6.0784 | 8.3664 | 1.3764 |
| rs_ecrl_xor2_1 | sky130_fd_sc_hd__xor2_1 | tt | -40 | 12.4862 | 21.2086 | 1.6986 |
| rs_ecrl_xor2_1 | sky130_fd_sc_hd__xor2_1 | tt | 27 | 11.4716 | 21.9228 | 1.9110 |
| rs_ecrl_xor2_1 | sky130_fd_sc_hd__xor2_1 | tt | 125 | 7.9799 | 23.0155 | 2.8842 |
| rs_ecrl_xor2_1 | sky130_fd_sc_hd__xor2_1 | ss | -40 | 14.1966 | 21.7096 | 1.5292 |
| rs_ecrl_xor2_1 | sky130_fd_sc_hd__xor2_1 | ss | 27 | 12.5491 | 22.3897 | 1.7842 |
| rs_ecrl_xor2_1 | sky130_fd_sc_hd__xor2_1 | ss | 125 | 10.4590 | 23.4091 | 2.2382 |
| rs_ecrl_fa_1 | sky130_fd_sc_hd__fa_1 | tt | -40 | 59.5768 | 65.8019 | 1.1045 |
| rs_ecrl_fa_1 | sky130_fd_sc_hd__fa_1 | tt | 27 | 55.4713 | 67.1196 | 1.2100 |
| rs_ecrl_fa_1 | sky130_fd_sc_hd__fa_1 | tt | 125 | 46.3588 | 69.2849 | 1.4945 |
| rs_ecrl_fa_1 | sky130_fd_sc_hd__fa_1 | ss | -40 | 72.4134 | 69.6408 | 0.9617 |
| rs_ecrl_fa_1 | sky130_fd_sc_hd__fa_1 | ss | 27 | 65.2882 | 70.8775 | 1.0856 |
| rs_ecrl_fa_1 | sky130_fd_sc_hd__fa_1 | ss | 125 | 58.0656 | 72.8952 | 1.2554 |

At the comparison point (tt 27 C), against kit_energy_ratio_min 1 (the gate) and kit_energy_ratio_target 1.5, and the ramp's fall at every step:

| cell | kit / ours | gate | target | energy falls at every ramp step |
|------|-----------:|------|--------|------|
| rs_ecrl_buf_1 | 0.9504 | missed | missed | no: rises 3-9.2ns (+0.4065 fJ), rises 9.2-18.4ns (+1.1843 fJ) |
| rs_ecrl_and2_1 | 0.8956 | missed | missed | no: rises 9.2-18.4ns (+0.7016 fJ) |
| rs_ecrl_or2_1 | 0.9278 | missed | missed | no: rises 9.2-18.4ns (+0.6436 fJ) |
| rs_ecrl_xor2_1 | 1.9110 | met | met | yes |
| rs_ecrl_fa_1 | 1.2100 | met | missed | yes |

Energy per cycle in fJ against the ramp time of the trapezoid power-clock, FO4, tt 27 C (spec rise_time_sweep_ns):

| cell | 0.1 ns | 0.3 ns | 1 ns | 3 ns | 9.2 ns | 18.4 ns |
|------|------:|------:|------:|------:|------:|------:|
| rs_ecrl_buf_1 | 23.0236 | 17.8331 | 11.8343 | 10.5479 | 10.9544 | 12.1387 |
| rs_ecrl_and2_1 | 22.5601 | 17.4178 | 11.1322 | 8.6984 | 7.8683 | 8.5699 |
| rs_ecrl_or2_1 | 22.6074 | 17.3338 | 10.9675 | 8.4463 | 7.8081 | 8.4517 |
| rs_ecrl_xor2_1 | 43.4726 | 37.0168 | 24.7501 | 17.8331 | 13.1381 | 11.9288 |
| rs_ecrl_fa_1 | 198.9612 | 184.6476 | 148.7041 | 108.5884 | 70.7445 | 58.4442 |

![Energy per cycle against ramp time, each cell with the kit cell's energy at the same point](energy_ramp.svg)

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
