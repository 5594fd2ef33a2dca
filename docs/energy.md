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

From reports/<cell>.json as committed at 28b4efb (`rotary sim report`), by `rotary sim energy-docs`.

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
| rs_ecrl_buf_1 | 0.9504 | missed | missed | no: rises 3-9.2ns (+0.0312 fJ), rises 9.2-18.4ns (+1.1390 fJ) |
| rs_ecrl_and2_1 | 0.8956 | missed | missed | no: rises 9.2-18.4ns (+0.6633 fJ) |
| rs_ecrl_or2_1 | 0.9278 | missed | missed | no: rises 9.2-18.4ns (+0.6037 fJ) |
| rs_ecrl_xor2_1 | 1.9110 | met | met | yes |
| rs_ecrl_fa_1 | 1.2100 | met | missed | yes |

Energy per cycle in fJ against the ramp time of the trapezoid power-clock, FO4, tt 27 C (spec rise_time_sweep_ns):

| cell | 0.1 ns | 0.3 ns | 1 ns | 3 ns | 9.2 ns | 18.4 ns |
|------|------:|------:|------:|------:|------:|------:|
| rs_ecrl_buf_1 | 23.0523 | 19.3349 | 14.0400 | 11.0383 | 11.0695 | 12.2085 |
| rs_ecrl_and2_1 | 22.6012 | 18.6027 | 12.8659 | 9.0155 | 7.9516 | 8.6149 |
| rs_ecrl_or2_1 | 22.6471 | 18.4878 | 12.5826 | 8.7453 | 7.8918 | 8.4955 |
| rs_ecrl_xor2_1 | 43.4815 | 37.6625 | 27.8261 | 18.2663 | 13.2091 | 11.9640 |
| rs_ecrl_fa_1 | 199.1496 | 185.0601 | 153.5144 | 110.3721 | 70.9320 | 58.5313 |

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

**Step.** Ours: 300 ps largest step, reltol 1e-3 (1e-4 moved no figure by
more than 0.1 %: ngspice's error control does not place the steps here), and
with a trapezoid time points of a PWL of their own, whose corners ngspice must
step on: where the ramp time r is under 20 x 300 ps, every r/20 across each
ramp of the DUT's power-clock and for 5 r after it (most of a short ramp's
energy is spent there: without them the buffer's energy at 0.1 ns came out
2.7 % high, 23.67 against 23.04 fJ; the other phases' ramps moved it by less
than 0.1 %); with longer ramps every 50 ps from 1 ns before the DUT's 50 %
rising crossing to 2 ns after it, where its latch resolves (without them the
buffer at 9.2 ns came out 0.94 % low). The sine needs neither (0.33 % low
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
