# Liberty, Verilog model, SDC and OpenSTA

The Liberty files of the library come from our own ngspice runs on the extracted
netlist of each cell (`src/charz`), never from another library. This page defines
every figure in them, so that an independent bench can re-measure any of them.

## Files

| file | what |
|------|------|
| `liberty/rotary_slice_sky130__<corner>_<temp>.lib` | committed for tt and ss at n40C, 027C, 125C |
| `build/liberty/...` | ff, sf, fs (`make liberty-extra`), not committed |
| `verilog/rs_ecrl_buf_1.v` | hand-written model, specify delays from tt 027C |
| `sdc/rotary_slice_ecrl.sdc` | the four ECRL phase clocks, uncertainty, derates |
| `tests/cases/lib/rs_ecrl_chain4.v` | 4-stage chain (stage k on PCk) for OpenSTA |

Commands:

    rotary lib characterize --corner tt --temp 27 [--netlist file] [--out file]
    rotary lib all [--corners tt,ss] [--netlist-dir dir|file] [--out-dir dir]
    make liberty          # tt, ss x -40/27/125 C -> liberty/ (2 ngspice runs at a time)
    make liberty-extra    # ff, sf, fs -> build/liberty/
    make lib-test         # the tests below

`lib all` prints `lib: tt 27C (2 of 6)` as it goes. Each point runs in its own
folder `build/runs/charz/<corner>_<temp>/` (deck `charz.sp`, `.spiceinit` with
one thread, `ngspice.log`); a failed point leaves no Liberty file behind (files are
written under a temporary name and renamed when complete).

## Netlist, models, temperature

* Netlist: `build/pex/<corner>/rs_ecrl_buf_1.spice`, the Magic extraction with
  parasitic capacitance in the corner's RC style (spec `[corners].rc`: tt `ngspice()`,
  ss `ngspice(hrhc)`, ff `ngspice(lrlc)`, sf and fs `ngspice()`; the same pairs are in
  `charz::RC_STYLES`, and a test compares them with the spec). The subckt's pins
  are matched by name, not position. When that file is missing or older than the
  cell's GDS, `rotary lib` draws the cells and extracts it first
  (`charz::ensure_extracted`), and it refuses an extraction whose header names a
  style other than the corner's. The header of each Liberty file names the
  netlist it was made from; the regeneration test re-uses that netlist, and fails
  if a file made from a stand-in (e.g. `--netlist schematics/rs_ecrl_buf_1.spice`,
  whose header then says STAND-IN) is still committed once the extraction exists.
  The committed files are made from the extractions.
* Models: `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, section = the
  corner (`tt`, `ss`, ...). Temperature: `.temp` and `.options temp`.
* One ngspice run per point measures everything (model loading costs about 5 s):
  7 delay transients and 16 bisections of 20 transients each, with `alter` between
  them. CPU time is about 50 s a point; the six CI points take about 2.5 minutes
  on two cores.

## Stimulus

* Power-clock: phase 0, `V(t) = A/2 (1 - cos 2 pi f t)`, A = 1.8 V, f = 13.56 MHz
  (T = 73.746 ns). Its rising 50 % crossing (start of evaluate) is at T/4 + nT, its
  crest at T/2 + nT, its falling 50 % crossing (end of hold) at 3T/4 + nT.
* Well bias VPB: DC 1.8 V. Ground VGND: 0.
* Inputs: each rail is driven as the output of an ideal previous stage: for a datum
  in cycle n the rail carrying it (A for 1, A_N for 0) is a pulse of the phase-3
  sine, a raised-cosine rise half a period long whose 50 % crossing is at nT
  (a quarter period before PC's edge), a crest at nT + T/4 and a mirrored fall with
  its 50 % crossing at nT + T/2 (a quarter period after PC's edge). The other rail
  stays at 0. Input transitions are therefore fixed by the sine, like PC's.
* Output load: a capacitor on X and on X_N, equal, from the load index.

## Delay tables (1-D, over output load)

Template `rs_load_7`: `variable_1 : total_output_net_capacitance`, index 0.5, 1, 2,
4, 8, 14, 20 fF (20 fF = `max_capacitance`). The tables have no transition index:
PC's transition is fixed by the 13.56 MHz sine, and so is every input's (each input
is the output of a sine-driven stage), so a 1-D table over load is the honest shape.

Outputs X and X_N have two arcs each, both related to PC:

* `timing_type : rising_edge` with `cell_rise` and `rise_transition`: evaluate. The
  output whose pull-down is off follows PC up through its pFET.
  `cell_rise` = t(output 50 % rising) - t(PC 50 % rising).
* `timing_type : falling_edge` with `cell_fall` and `fall_transition`: recovery. The
  high output returns its charge into the falling PC through the same pFET.
  `cell_fall` = t(output 50 % falling) - t(PC 50 % falling).

All thresholds are fractions of the amplitude A (1.8 V), not of the output's own
swing.

**Transitions.** The header states the 20/80 % slew thresholds of the spec, but an
ECRL output never reaches 20 % of A in recovery: the pFET turns off when the output
is about one threshold voltage above the falling PC, so the output stays near
0.5-0.9 V until the next evaluate pulls it down (if its datum changes). For the same
reason a rising output starts from that residual level, not from 0. The tables
therefore hold twice the 50 %-80 % time (rise) or 80 %-50 % time (fall): the 20-80 %
time of a straight edge through the two measured points. An independent bench
must measure it the same way.

**History.** The delay run is 5 cycles with data 0, 1, 1, 0, 0 (cycle 0 settles).
Each output rises once after a low cycle and once after a high one (when it starts
from the residual level); the table holds the larger figure of the two.

Transients: `tran 10p`, maximum step 10 ps, `reltol=1e-5`; times are measured with
`meas ... trig ... targ ...` (a difference of two absolute `when` times would keep
only 6 digits, up to 1 ps). A crossing outside its own quarter (cell_rise not within
+-T/4, cell_fall not within (-T/4, T/2)) stops the run with an error rather than
being tabulated.

## Setup and hold (pins A and A_N, against PC's rising edge)

`timing_type : setup_rising` and `hold_rising`, related pin PC, scalar
`rise_constraint` and `fall_constraint`.

**Correct output.** A datum evaluated in cycle 1 is correct if, over the whole hold
interval from PC's crest (1.5 T) to PC's falling 50 % crossing (1.75 T, the end of
hold, when the next stage has finished its own evaluate), the output that must be
high stays at or above 0.9 x V(PC) at every instant and the other output stays at or
below 0.1 x A (spec `[swing]` fractions).

**Bisection.** Transients of 1.75 periods with a 50 ps maximum step
(`reltol=1e-5`; within about 10 ps of a 5 ps-step reference). Each constraint is the boundary of "correct" found by bisection on
one rail's timing, 18 steps after checking both ends (the passing end must pass,
the failing end must fail, else the run stops). The reported value is the passing
side of the final interval (at most 0.35 ps from the boundary). Each bisection is
run at output loads 0.5 fF and 20 fF; the table keeps the larger (more pessimistic)
figure. Times are measured between 50 % crossings of A.

| figure | experiment (cycle 0 datum -> cycle 1 datum) | value |
|--------|---------------------------------------------|-------|
| setup, rise_constraint of A | 0 -> 1; A's whole pulse arrives late | t(PC rise) - t(A 50 % rise) |
| setup, fall_constraint of A | 1 -> 0; A's pulse of cycle 0 falls late, A_N nominal | t(PC rise) - t(A 50 % fall) |
| hold, fall_constraint of A | 0 -> 1; A's pulse of cycle 1 falls early | t(A 50 % fall) - t(PC rise) |
| hold, rise_constraint of A | 1 -> 0; the next datum's A pulse rises early (and falls at its nominal time in cycle 2) | t(A 50 % rise) - t(PC rise) |

and the same for A_N with the data inverted. Search ranges (v = the value in the
table): setup of a rise from T/4 (nominal, passes) to -T/2; setup of a fall from
3T/4 to -T/2; hold of a fall from T/4 to -T/4; hold of a rise from 3T/4 to -T/4.
At each failing end the inputs are plainly wrong during the hold interval (no
datum, or both rails high): an end where the latch might resolve the right way by
chance is not used.

Reading the numbers: a negative setup means the datum may arrive after PC's 50 %
crossing (the nFET pulls the wrong output down before the crest); the hold of a
rising rail (about 38 ns at tt 27 C) is how long after PC's edge the *next* datum must
wait, which in a pipeline is always met (it arrives three quarters of a period later).

## Pins

* `PC`: `direction : input; clock : true;` never a pg_pin (OpenSTA silently
  drops every path through a cell whose power-clock is a pg_pin). Its `capacitance`
  is the charge PC delivers over evaluate (trough to crest) at the lightest load,
  divided by A: the power-clock's load per cell. STA treats PC as an ideal clock.
* `A`, `A_N`: `capacitance` = the charge the rail delivers over its rise (trough to
  crest of its pulse) divided by A, the largest over cycles and loads.
* `X`, `X_N`: `max_capacitance : 20`, `max_transition : 20` (spec), no `function`
  (the edge arcs and timing checks carry the behaviour).
* `area`: width x height of the cell's MACRO in the committed LEF
  (`lef/rotary_slice_sky130.lef`), in um^2; compared like every other figure.
* `pg_pin (VPB)`: `pg_type : nwell`, `voltage_map (VPB, 1.8)`;
  `pg_pin (VGND)`: `pg_type : primary_ground`. The cell has no DC supply pin.

Library attributes from the spec `[liberty]`: `time_unit "1ns"`,
`capacitive_load_unit (1, ff)`, `voltage_unit "1V"`, `leakage_power_unit "1nW"`,
50 % delay thresholds, 20/80 % slew thresholds, `default_max_transition 20`,
`default_max_capacitance 20`, `nom_voltage 1.8`, `nom_temperature` of the file.
Numbers are written with 4 decimals (0.1 ps), so regenerated files compare exactly
on the same machine.

## What the files say (extracted netlist)

| point | cell_rise X at 1 / 20 fF | cell_fall X at 1 / 20 fF | fall_transition X at 20 fF | setup A rise / fall | hold A rise / fall | C(A_N) | C(PC) |
|-------|------|------|------|------|------|------|------|
| tt 27 C | 1.436 / 3.746 ns | 0.088 / 1.329 ns | 17.2 ns | -12.57 / -18.32 ns | 38.33 / -0.40 ns | 1.21 fF | 11.9 fF |
| tt -40 C | 2.719 / 4.914 ns | 0.115 / 4.891 ns | 24.3 ns | -12.55 / -18.44 ns | 37.96 / 2.22 ns | 1.21 fF | 19.5 fF |
| tt 125 C | 0.163 / 2.213 ns | 0.072 / 0.729 ns | 16.0 ns | -13.07 / -17.95 ns | 38.81 / -2.07 ns | 1.21 fF | 6.2 fF |
| ss 27 C | 2.575 / 4.901 ns | 0.140 / 3.045 ns | 20.5 ns | -11.12 / -18.44 ns | 37.62 / 2.10 ns | 1.34 fF | 16.3 fF |
| ss -40 C | 3.838 / 6.056 ns | 0.210 / 17.444 ns | 49.3 ns | -11.29 / -18.44 ns | 37.27 / 4.30 ns | 1.35 fF | 23.3 fF |
| ss 125 C | 0.858 / 3.344 ns | 0.105 / 1.094 ns | 16.6 ns | -11.30 / -18.44 ns | 38.09 / -0.99 ns | 1.34 fF | 7.5 fF |

(The files are the reference; this table is a reading aid.) A setup of a falling
rail near -18.44 ns (= -T/4) means the old datum's rail may still be at 50 % at
PC's crest, the start of the interval in which the output is judged. PC's capacitance
grows in the cold because the low output's pFET and nFET conduct together until
the high output has risen far enough to turn that pFET off: the charge PC delivers
over evaluate includes that current.

**Open point.** At -40 C (tt and ss) and at ss 27 C, the recovered output's
fall_transition exceeds the library's max_transition (20 ns) at the heaviest loads
(up to 49 ns at ss -40 C, 20 fF): the pFET that returns the charge is nearly off
near the 50 % point in the cold. `tests/lib_spec.rs`
`liberty_transitions_within_max_transition` measures this and fails unless
UNMET.md lists `liberty-max-transition/rs_ecrl_buf_1`.

Cross-check: every entry type of these files is measured again by the independent
bench (`src/indep`, section "Cross-check" below); at the six CI points they agree to
within 0.33 %.

**Extra corners.** `make liberty-extra` writes ff and fs at all three
temperatures and sf at 27 and 125 C. At sf -40 C the run stops with an error: with
8 fF or more on an output, the recovered output does not fall below 50 % of the
amplitude before the next evaluate (the pFET that returns the charge turns off
first), so neither the falling_edge arc nor the next rise through 50 % exists
there. The characterizer refuses to tabulate it rather than write a figure that
belongs to another cycle.

## Cross-check: the independent bench

`src/indep` measures every entry type of these files, and every figure of
`reports/<cell>.json`, again, with code that shares nothing with the characterizer
(`src/charz`), the chain bench and the report (`src/bench`) or `flow::ngspice`: its
own decks (`deck.rs`, `.control` sections with `meas`), its own ngspice runner and
result reader (`run.rs`), its own timing formulas (`data.rs`, written from this page
and the report's definitions) and its own Liberty reader (`liberty.rs`). It reads
only the spec, the kit, `crate::paths` and the files it checks.

    rotary sim resim --corner tt --temp 27 [--netlist f.spice] [--liberty f.lib] [--report f.json]

prints the bench's figures, then each comparison, and fails on a miss that UNMET.md
does not list; a missing Liberty file or report is an error, not a skip.
`tests/sim_indep.rs` runs it at the six CI points.

How it measures (the definitions are the ones above; the code is its own):

* Inputs are B-sources: a pulse with 50 % crossings `up` and `down` is
  E(t - up) - E(t - down), E(tau) = A/2 (1 + sin(w tau)) for |tau| <= T/4, 0 before and
  A after. A nominal pulse is the phase-3 sine from trough to trough; where a
  bisection moves `down` closer than T/2 to `up`, the pulse is truncated as the sum says.
* Delay tables: one transient (pattern 0 1 1 0 0, 10 ps maximum step, reltol 1e-5)
  with four copies of the cell side by side, at 0.5, 4, 8 and 20 fF on both outputs,
  each behind its own 0 V meters on PC, A and A_N. Each figure is the worst over the
  cycles where its output is high; a crossing outside its quarter is an error.
* max_capacitance of an output: the largest load, with both outputs loaded alike as
  in the tables, at which its rise_transition and fall_transition (worst over the
  pattern's histories) stay within max_transition_ns; table_max_load_ff when they
  pass there. Otherwise the table loads bracket it and five Illinois steps (regula
  falsi that halves a stale end; one transient each, one cell copy per searched
  output) narrow the bracket; the passing end is the value. Final brackets: 0.4 % at
  ss -40 C, 0.14 % at tt -40 C, 0.01 % at ss 27 C.
* Setup and hold: the eight experiments of the table above, at 0.5 and 20 fF, the
  larger kept; one cell copy whose pulse instants are DC sources (in ns) that `alter`
  moves. Each bisection checks both ends first (the run stops if the passing end
  fails or the failing end passes), then halves until the interval is within 0.1 % of
  the value or 1 ps (at most 18 steps); the passing side is the value. 50 ps maximum
  step, reltol 1e-5. Correct output: the high one >= ecrl_track_frac x V(PC) and the
  low one <= ecrl_low_max_frac x A over [1.5 T, 1.75 T].
* Pin capacitance: charges by `meas integ` of the meters, as defined above; area
  from `SIZE w BY h` of the cell's MACRO in the committed LEF.
* The report's figures, on a chain of its own built from `reports/<cell>.md`: stages
  0-3 on phases 0-3 (a source each), a load copy on phase 0, one VPB source, inputs
  from `tests/cases/sim/chain_bits.txt` as pulse trains; 20 ps maximum step, reltol
  1e-5. crest_high_v and crest_low_v from the rails that carry the 1 and the 0 at each
  stage's crest (T/2 + kT/4 + nT), every stage and cycle; swing_v their difference;
  track_margin_v the least of (the rail carrying the 1) - ecrl_track_frac x V(PC_k)
  from each crest to its end of hold; energy_fj_per_cycle the integral of -v i of
  stage 2's source plus a fifth of the bias source over stage 2's cycles 2-10, / 8;
  pc_to_x_ns the mean over cycles 2 and 6 (X rising from low).

The gate: |claimed - measured| <= 0.05 x |measured| (spec [tolerance].independent_sim_rel,
no absolute floor), for 52 entries a point (4 tables x 2 outputs x 4 loads, 8
constraints, 3 capacitances, area, 2 max_capacitance, 6 report figures), 312 in all.
Misses are the UNMET figure `independent-sim/<cell>`, a point per entry
(`tt_027C/X/cell_fall/0.5fF`), its value the relative disagreement. The delay entries
are also held to the single-arc rule (resim_arc_rel 5 % or resim_arc_abs_ps 2 ps).

Measured agreement with the files regenerated from the current extraction (largest
disagreement over the six points, in % of the bench's figure):

| entry | largest | where |
|-------|--------:|-------|
| cell_rise | 0.01 | tt 125 C X_N at 0.5 fF (126.5 ps) |
| cell_fall | 0.08 | tt 125 C X at 0.5 fF: 57.60 vs 57.56 ps (the file's 0.1 ps rounding) |
| rise_transition, fall_transition | < 0.01 | |
| setup rise / fall constraint | 0.33 / 0.13 | tt -40 C A_N: -12.506 vs -12.547 ns |
| hold rise / fall constraint | 0.20 / 0.11 | tt 27 C A falling: -0.3892 vs -0.3888 ns (0.4 ps) |
| capacitance (A, A_N, PC), area | < 0.01 | |
| max_capacitance | < 0.01 | ss -40 C X: 6.2769 (charz branch) vs 6.2770 fF |
| energy_fj_per_cycle, pc_to_x_ns | 0.04, 0.02 | |
| crest_high_v, swing_v, track_margin_v | < 0.01, < 0.01, 0.09 | |
| crest_low_v | 100 | see below |

The constraints differ most because the two bisections stop on different grids (the
characterizer's after 18 steps, the bench's at 0.1 % or 1 ps) and because the step
matters there: the bench's bisections at a 20 ps instead of 50 ps maximum step move
by at most 40 ps (0.33 % of a 12.5 ns setup at 20 fF), and by 0.6 ps for the hold of
a falling rail (-0.39 ns at tt 27 C, where 5 % is 20 ps). The delay run at 5 ps
instead of 10 ps changes no delay or transition by more than 0.004 %.

**Near zero: crest_low_v.** The low rail at the crest is a few uV to 1.6 mV. The
report writes 4 decimals (0.1 mV), so at tt -40 C (0.5 uV, written 0.0000), tt 125 C
(-14 uV, 0.0000), ss -40 C (-62 uV, -0.0001) and ss 27 C (136 uV, 0.0001) 5 % cannot
hold: the disagreements are 100, 100, 96 and 26 %. At full precision the chain's and
the bench's samples agree to 0.01 uV at five points; at ss -40 C they differ by
11 uV (-62 vs -51 uV, the chain's default reltol against the bench's 1e-5). These
points are listed in UNMET.md rather than compared with a wider tolerance.

Cost: 425 to 465 s of ngspice CPU for the six points (about 75 s a point: delay run 5 s,
max_capacitance search 13 s where needed, bisections 30 s, chain 22 s, and 4 s of
model loading per run), about 4 minutes on two cores with two ngspice at a time.

## How OpenSTA reads it

With `rising_edge`/`falling_edge` arcs and `setup_rising`/`hold_rising` checks,
OpenSTA treats each cell as an edge-triggered register on its PC
("Startpoint: s0 (rising edge-triggered flip-flop clocked by PC0)"). In the 4-stage
chain under `sdc/rotary_slice_ecrl.sdc`, stage k launches on PCk's rising edge and
stage k+1 captures on PC(k+1)'s rising edge a quarter period later: setup paths of
groups PC1..PC3 on both rails, and hold paths launched by the next cycle.

The wrapper `flow::sta` runs `sta` in a run folder, returns warnings, errors and
every reported path with its slack, and fails a run that did not reach the end of
its script; `StaResult::verdict()` fails on any warning, any error, no path, or a
violated path.

## Verilog model

`verilog/rs_ecrl_buf_1.v`, written by hand: on PC rising, X <= A and X_N <= A_N
when (A, A_N) is a valid pair, else both x; on PC falling both return to 0.
`USE_POWER_PINS` adds VPB and VGND. The specify block has one path per Liberty arc:
`(posedge PC => (X +: A)) = (cell_rise)`, `(negedge PC => (X : A)) = (cell_fall)`
and the same for X_N from A_N, with the tt 027C figures at 1 fF
(`charz::VERILOG_LOAD_FF`, an index point, so no interpolation). It runs under
`iverilog -g2012 -gspecify`.

## Tests

* `tests/lib_liberty.rs`: regenerates the six CI points (two ngspice runs at a
  time) and compares every figure with the committed file: within 1 % or 0.5 ps
  (times), 1 % (capacitances), spec `[tolerance]`; a delay halved in a copy is
  caught and named; a 125 C table replaced by the -40 C one is caught for every
  delay table of X at tt and ss. The gate's just-past-limit cases (relative and
  absolute, above and below) are unit tests of `views::liberty::within`.
* `tests/sim_indep.rs`: the independent bench at the six CI points against the
  committed files and the report, within 5 % (above); planted copies that it must
  catch: every table, constraint, capacitance, area and max_capacitance x2 and /2;
  rise and fall exchanged (delays, transitions, constraints) wherever they differ by
  more than 10 %; setup and hold exchanged; each 125 C table replaced by the -40 C
  one wherever they differ by more than 10 %; the best history, load or cycle kept
  for the worst (min for max) wherever that differs by more than 10 %; each report
  figure x2 and /2. The gate's just-past-limit cases (above and below, positive and
  negative figures; the arc rule's relative and absolute kinds) are unit tests of
  `indep::compare`. `rotary sim resim` with no Liberty file or report is an error.
* `tests/lib_spec.rs`: SDC clocks, uncertainty and derates, Liberty units,
  thresholds and limits, PC a clock pin and not a pg_pin, corner -> RC pairs,
  all against `tests/fixtures/spec.toml`; `rotary lib characterize --kit foo`
  says `nokit`.
* `tests/lib_verilog.rs`: Verilog pins, arcs (edge, sense, data rail) and specify
  delays against the tt 027C Liberty; planted faults (0.1 ps off, delay halved,
  swapped edge, swapped sense, wrong rail, missing path, missing port, missing
  power pin) are caught; the model compiles and passes a self-checking testbench
  (`tests/cases/lib/rs_ecrl_buf_1_tb.v`) under iverilog with and without power
  pins.
* `tests/lib_sta.rs`: OpenSTA reads each committed Liberty with no warning and
  finds and meets the chain's setup and hold paths; PC as a pg_pin (no paths) and
  a misspelled `timing_type` (a warning) are caught.
