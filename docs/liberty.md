# Liberty, Verilog model, SDC and OpenSTA

The Liberty files of the library come from our own ngspice runs on the extracted
netlist of each cell (`src/charz`), never from another library. This page defines
every figure in them, so that an independent bench can re-measure any of them.

## Files

| file | what |
|------|------|
| `liberty/rotary_slice_sky130__<corner>_<temp>.lib` | committed for tt and ss at n40C, 027C, 125C |
| `build/liberty/...` | ff, sf, fs (`make liberty-extra`), not committed |
| `verilog/rs_ecrl_buf_1.v` | hand-written model; specify delays and setup/hold limits from tt 027C |
| `verilog/rs_tap_1.v` | the tap: no logic ports; VPB and VGND under `USE_POWER_PINS` |
| `sdc/rotary_slice_ecrl.sdc` | the four ECRL phase clocks, uncertainty, derates |
| `tests/cases/lib/rs_ecrl_chain4.v` | 4-stage chain (stage k on PCk) for OpenSTA |

Commands:

    rotary lib characterize [--cell c] --corner tt --temp 27 [--netlist file] [--out file]
    rotary lib all [--cell c] [--corners tt,ss] [--netlist-dir dir|file] [--out-dir dir]
    rotary lib verilog [--cell c] [--liberty file] [--model file]   # the Verilog model's numbers from a Liberty file
    make liberty [CELL=c]          # tt, ss x -40/27/125 C -> liberty/ (2 ngspice runs at a time)
    make liberty-extra [CELL=c]    # ff, sf, fs -> build/liberty/
    make verilog-numbers [CELL=c]  # rotary lib verilog: verilog/<cell>.v from the tt 027C file
    make lib-test                  # the tests below

The characterizer takes each cell from its spec `[[cell]]` entry: the drawn
ECRL logic cells, with any number of input and output pairs (`charz::applies`:
the buffer, AND2, OR2, XOR2 and the adder today). Input pair k drives deck nodes
`i<k>` (true rail) and `i<k>n`, output pair j loads `o<j>` and `o<j>n`, in the
spec's order; the function of each output comes from the spec (`CellPins::truth`);
PC, VPB and VGND come from spec `[library]`. Without `--cell` (`CELL=`) every
*released* cell is characterized: one the characterizer applies to that also has
its Verilog model, `verilog/<cell>.v` (`charz::released`; today the buffer), so
that the two timing views enter the library together. `--cell` names any cell it
applies to; a drawn cell it does not apply to is refused with the reason before
anything is written, and the tap, which has no timing, has its entry (area,
pg_pins) in every file. With `--cell` the cell's entry is written into each
point's file and the other released cells' entries are kept. (AND2 and OR2 are
characterized with `--cell ... --out <file>` only, for the benchmark below: they
have no Verilog model yet, UNMET.md `cell/rs_ecrl_and2_1`.)

`lib all` prints `lib: rs_ecrl_buf_1 tt 27C (2 of 6)` as it goes. Each cell and
point runs in its own folder `build/runs/charz/<cell>_<corner>_<temp>/`, with one
sub-folder per ngspice run, `delays/` and `constraints/` (deck `charz.sp`,
`.spiceinit` with one thread, `ngspice.log`); each result is
written into its point's file as soon as it is there, so a failed cell or point
leaves every other one's entries in place and no half-written file behind
(files are written under a temporary name and renamed when complete).

## Netlist, models, temperature

* Netlist: `build/pex/<corner>/<cell>.spice`, the Magic extraction with
  parasitic capacitance in the corner's RC style (spec `[corners].rc`: tt `ngspice()`,
  ss `ngspice(hrhc)`, ff `ngspice(lrlc)`, sf and fs `ngspice()`; the same pairs are in
  `charz::RC_STYLES`, and a test compares them with the spec). The subckt's pins
  are matched by name, not position. When that file is missing or older than the
  cell's GDS, `rotary lib` draws the cells and extracts it first
  (`charz::ensure_extracted`), and it refuses a netlist whose header names a
  style other than the corner's, or none (`flow::magic::check_netlist_style`;
  the chain bench applies the same rule). The one netlist without that header
  that is taken is the cell's hand schematic, named explicitly with
  `--netlist schematics/<cell>.spice`: a stand-in without parasitics. The header
  of each Liberty file names the netlist each cell was made from (`netlist: ...`
  with one characterized cell, `netlist of <cell>: ...` with several;
  `charz::recorded_netlist`); the regeneration test re-uses those netlists, and fails
  if a file made from a stand-in (e.g. `--netlist schematics/rs_ecrl_buf_1.spice`,
  whose header then says STAND-IN) is still committed once the extraction exists.
  The committed files are made from the extractions.
* Models: `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` (spec
  `[kit].spice_lib`), section = the corner (`tt`, `ss`, ...); every deck loads its
  FET part, `build/kit/sky130A_fets.lib.spice` (`kit::Kit::fet_lib`): the same
  sections with the same parameters, without the bipolar, diode, resistor and
  capacitor models and the legacy discrete models (`corners/`, `rescap/`), which
  no cell of the library holds, and with the continuous FET models cut down to
  the blocks of the four devices that our cells and the kit cells beside them
  in the energy bench hold (`kit::FET_DEVICES`: nfet_01v8, nfet_01v8_lvt,
  pfet_01v8, pfet_01v8_hvt; `build/kit/sky130A_fet_models.spice`, written by
  `kit::fet_models`, which refuses a models file of another shape). CPU of
  `ngspice -b` on a deck that loads the models at tt and does nothing else
  (2026-12-20, this machine): the whole library 6.0 s, the FET part with every
  FET model 2.1 s, with the four devices 1.0 s. (On a718af9's parent the FET
  part was recorded as 0.15 s against 7.3 s for the whole library; that figure
  was not reproduced: 2.1 s on 2026-12-20.) The values are the same to the
  last digit: `tests/infra_kit.rs` runs nfet_01v8, nfet_01v8_lvt, pfet_01v8
  and pfet_01v8_hvt in an operating point and a transient with the whole
  library and with the part, at every corner, and compares the printed
  results to 12 digits. Temperature: `.temp` and
  `.options temp`.
* Two ngspice runs per cell and point, one after the other: the delay run (the
  delay tables, the pin capacitances, and, where a transition reaches
  max_transition within the table, the search for that output's
  max_capacitance) and the constraint run (every setup and hold search), each
  with `alter` between its transients. Cost: "Cost and accuracy" below.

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
  stays at 0. Input transitions are therefore fixed by the sine, like PC's. In the
  delay run each rail is the phase-3 sine times the rail's data bit, a PWL step of
  1 ps placed at the sine's trough (where the product is 0 and flat), through a
  0 V meter; in the constraint runs each pulse is a stack of four sine pieces
  whose start times `alter` moves (`deck::slot_sources`), as before.
* Output load: a capacitor on every output rail, all equal, from the load index.

## Delay tables (1-D, over output load)

Template `rs_load_7`: `variable_1 : total_output_net_capacitance`, index 0.5, 1, 2,
4, 8, 14, 20 fF (20 fF = spec `table_max_load_ff`). The tables have no transition index:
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

**Transitions.** An ECRL output never reaches 20 % of A in recovery: the pFET
turns off when the output is about one threshold voltage above the falling PC, so
the output stays near 0.5-0.9 V until the next evaluate pulls it down (if its datum
changes). For the same reason a rising output starts from that residual level, not
from 0. The tables therefore hold twice the 50 %-80 % time (rise) or 80 %-50 % time
(fall), and the header says exactly that (spec `[liberty]`, version 3): slew
thresholds 50 and 80 % with `slew_derate_from_library : 0.5`, so that a tool reading
the file multiplies the table by 0.5 and gets the measured 50-80 % time back. (Up to
spec version 2 the header declared 20/80 % thresholds with a derate of 1, which
described numbers the files do not hold; the tables themselves did not change.) An
independent bench must measure it the same way.

**History.** An output's rise depends on the vector before (the residual levels
of both outputs and of the tree's inner nodes) and its recovery on the next one
too (the next datum's rails rise from PC's 50 % falling crossing on, while the
output returns its charge). The delay run drives a de Bruijn sequence of order 3
over the cell's input vectors, made linear (`deck::de_bruijn_cycles`: V^3 + 2
cycles for V vectors): each (previous, present, next) triple is the window of one
measured cycle 1 .. V^3; cycle 0 follows the settled start and the last cycle
only serves as a next datum. Each table entry is the worst over the measured
cycles in which the pin is high (the largest delay and transition). The buffer
(V = 2) has 10 cycles, 0 0 0 1 0 1 1 1 0 0; a two-input cell 66, the adder 514.
Up to 41b192d the run was the five cycles 0 1 1 0 0, which never has a 1 after
a recovering X_N: at ss -40 C X_N's recovery with a 1 next is slower, cell_fall
at 14 fF 11.315 ns against 10.986 ns (+3.0 %; the cycles of the run at ss -40 C
of the regenerated file: cycles 2 and 4, whose next datum is 1, give 11.3149,
cycles 1 and 8, with a 0 next, 10.9857, the old figure to the last digit).

Transients: maximum step 50 ps (`charz::DELAY_STEP`; 10 ps up to 41b192d),
`reltol=1e-5`; times are measured with
`meas ... trig ... targ ...` (a difference of two absolute `when` times would keep
only 6 digits, up to 1 ps). A crossing outside its own quarter (cell_rise not within
+-T/4, cell_fall not within (-T/4, T/2)) stops the run with an error rather than
being tabulated.

## max_capacitance (pins X and X_N)

**Definition.** For each output pin, at each corner and temperature: the largest
load at which every transition of that pin stays within `max_transition` (spec
`max_transition_ns`, 20 ns). "Every transition" is the pin's rise_transition and
fall_transition exactly as the tables define them (twice the 50-80 % time, the
worse of the two histories), with the same load on both outputs, as in the tables.
It is the first crossing: no load above a failing one is claimed. When every
transition is within the limit up to the table's largest load, max_capacitance is
that load, `table_max_load_ff` (20 fF): the tables vouch for nothing beyond it.

**How it is found.** The delay run gives each pin's worst transition at the seven
table loads. The first table load over the limit and the load before it (0 before
0.5 fF) bracket the answer; the deck records this bracket itself and the fold
checks it against the tables. Then, in the same run, a search on the load (equal
on every output) between those two loads: regula falsi with the Illinois rule, each
step at least 0.025 % of the bracket's upper end inside it, 7 steps (`charz::
CAP_ITERATIONS`), each step a full delay transient of the same pattern with the
same measurements. The passing side of the final bracket is written; the fold
refuses a final bracket wider than 0.1 % of it (`CAP_REL_WIDTH`), so a search that
did not close stops the run. Measured in the runs that reproduce the committed
files (`rotary lib all`, 22 tracks, byte-identical output): 4 to 6 steps close the
bracket within 0.025 %, 7 leave 1.6e-5 to 6.3e-5 (0.0002 fF at 12.76 fF,
0.0004 fF at 5.95 fF, where the fall_transition moves by 0.7 ps across it), near
the transitions' own numerical noise (about 0.3 ps, measured 2026-12-16 at 24
tracks). Numbers: `r_mc_x`, `r_mc_x_hi` (final bracket),
`r_mc_x_lo0`, `r_mc_x_hi0` (table bracket) and each step's `mcv`, `w` (load,
worst transition) in `build/runs/charz/<cell>_<point>/ngspice.log`.

**Not the table's interpolation.** Between two table loads the transition is
convex in the load, so the table's straight line lies above the simulated curve
and reaches 20 ns earlier: at ss -40 C the line between the table's 4 and 8 fF
crosses 20 ns at 5.654 fF (X) while the simulation does at 5.953 fF, 5.3 % further
(and the line gives 20.51 ns at 5.953 fF); for X_N, 6.225 fF against 6.539 fF (5.0 %).
max_capacitance is the simulated value, the one an independent bench
finds within 5 %. STA interpolates the table, so at ss -40 C it may report a
max_transition violation on X between 5.65 and 5.95 fF: a conservative answer.
The check of a Liberty file against itself (`views::liberty::
max_capacitance_issues`) therefore uses the table's own points: every transition
at the table loads up to max_capacitance is within max_transition (then so is the
interpolation between two such loads), and max_capacitance lies between the last
table load within the limit and the first one over it, or equals 20 fF when none
is over.

**default_max_capacitance** is the smallest max_capacitance of the file's output
pins. A pin that states none (no such pin is written today) then gets no more than
the weakest measured output can drive: the largest of the pins' values would claim
for it a load at which the weaker pin's transitions already exceed the limit.

**The FO4 floor.** Every output must drive four copies of its own cell and a short
wire: max_capacitance >= `min_drive_fanout` x the cell's largest data-input
capacitance + `min_drive_wire_ff` = 4 x max(C(A), C(A_N)) + 1 fF, with the pin
capacitances of the same file. PC is not a data input (an output never drives a
power-clock), so its capacitance does not count. `tests/lib_spec.rs`
`liberty_max_capacitance_meets_the_fo4_floor` judges it as the UNMET figure
`liberty-fo4-floor/rs_ecrl_buf_1`, one point per `<corner>_<temp>/<pin>`.

Measured (the committed files: extraction of the 22-track layout, 7.48 um high,
p+ pull-up strip from y = 5.250 um):

| point | max_capacitance X | max_capacitance X_N | worst transition at 20 fF (X) | FO4 floor | floor |
|-------|------|------|------|------|------|
| tt -40 C | 12.7558 fF | 13.4620 fF | 24.77 ns | 5.9636 fF | met |
| tt 27 C | 20 fF | 20 fF | 17.25 ns | 5.9592 fF | met |
| tt 125 C | 20 fF | 20 fF | 16.04 ns | 5.9564 fF | met |
| ss -40 C | 5.9531 fF | 6.5388 fF | 54.48 ns | 6.5392 fF | **missed** (X and X_N) |
| ss 27 C | 18.1484 fF | 19.0750 fF | 20.72 ns | 6.5248 fF | met |
| ss 125 C | 20 fF | 20 fF | 16.65 ns | 6.5192 fF | met |

The transition that binds is always the recovered output's fall_transition: the
pFET that returns the charge into the falling PC is nearly off near the 50 % point
in the cold, and the slower the corner the earlier (ss -40 C: 17.2 ns at 4 fF,
24.0 ns at 8 fF). At ss -40 C X drives 4.3 copies of itself with no wire
(5.95 fF / 1.3848 fF) and X_N 4.7 (6.54 fF), but neither drives four and 1 fF of
wire (6.5392 fF): X misses the floor by 0.59 fF, X_N by 0.0004 fF.

## Setup and hold (every input pin, against PC's rising edge)

`timing_type : setup_rising` and `hold_rising`, related pin PC, scalar
`rise_constraint` and `fall_constraint`.

**Correct output.** A datum evaluated in cycle 1 is correct if, over the whole hold
interval from PC's crest (1.5 T) to PC's falling 50 % crossing (1.75 T, the end of
hold, when the next stage has finished its own evaluate), the output that must be
high tracks the clock, at or above 0.9 x V(PC) at every instant (spec `[swing]`
`ecrl_track_frac`), and the other output stays at or below 0.1 x A
(`ecrl_low_max_frac`).

**Search.** Transients of 1.75 periods with a 50 ps maximum step
(`charz::CONSTRAINT_STEP`, `reltol=1e-5`). Each constraint is the boundary of
"correct" on one rail's timing v, found by bisection: the verdict flips where the
latch decides the other way, so the margin jumps there (at tt 27 C from +0.05 to
-1.47 V within 0.25 ns of the buffer's setup of A rising, from +0.0007 to -1.62 V
for the hold of A falling; measured 2026-12-20 on the buffer) and a secant on it
would not gain. The first search of a figure starts from the whole range below;
each next one (the next load or history of the same figure) from 1 ns either side
of the previous result (`charz::SEARCH`), and an end that does not hold falls back
to the whole range's end (a warm end that failed the passing test is kept as the
failing end, and the reverse). The passing end must pass, else the run stops. The
search stops when the bracket is within 0.1 % of its middle or 0.25 ps, whichever
is larger, or after 40 transients, and the fold refuses a bracket still open. The
reported value is the passing side of the final interval. Each search is run at
output loads 0.5 fF and 20 fF (`charz::CONSTRAINT_LOADS_FF`). Times are measured
between 50 % crossings of the rail. Up to 41b192d: 18 steps of plain bisection
from the whole range, 0.35 ps.

**Histories.** For input pin P (pair k), the other inputs carry nominal data:
every vector in cycle 0, and in cycle 1 every vector under which some output
depends on P (under the others no tree conducts differently whatever P's rails
do, so its timing cannot change an output). Every output pair is judged:
each must be correct, by the spec's function of cycle 1's vector
(`deck::experiments`; the experiment's key ends in `_h<history>`). The figure is
the largest result over the histories and both loads. The buffer has one
history per experiment; a two-input cell two (the other input's datum of cycle 0),
where the function is sensitized by one value of the other input (AND2, OR2), and
four for XOR2.

**A failing end that passes.** In a cell with more than one input the "plainly
wrong" end can still give correct outputs: in AND2 with B = 1, a stale A beside
A_N pulls X down through A_N, and X_N's series A-B stack loses to its pull-up, so X_N
still tracks PC. Under that history the rail's timing does not matter within the
range: the search ends on the failing end, checked in full (the run says `_fe = 0`
for it), and the range's end is that history's value, the most lenient timing that
was simulated. The buffer has no such history.

| figure | experiment (cycle 0 datum -> cycle 1 datum) | value |
|--------|---------------------------------------------|-------|
| setup, rise_constraint of A | 0 -> 1; A's whole pulse arrives late | t(PC rise) - t(A 50 % rise) |
| setup, fall_constraint of A | 1 -> 0; A's pulse of cycle 0 falls late, A_N nominal | t(PC rise) - t(A 50 % fall) |
| hold, fall_constraint of A | 0 -> 1; A's pulse of cycle 1 falls early | t(A 50 % fall) - t(PC rise) |
| hold, rise_constraint of A | 1 -> 0; the next datum's A pulse rises early (and falls at its nominal time in cycle 2) | t(A 50 % rise) - t(PC rise) |

and the same for A_N with the data inverted. Search ranges (v = the value in the
table): setup of a rise from T/4 (nominal, passes) to -T/2; setup of a fall from
3T/4 to -T/2; hold of a fall from T/4 to -T/4; hold of a rise from 3T/4 to -T/4.
At each failing end the inputs of P are plainly wrong during the hold interval
(no datum, or both rails high); in the buffer that always makes the output wrong
(above for the cells where it does not).

Reading the numbers: a negative setup means the datum may arrive after PC's 50 %
crossing (the nFET pulls the wrong output down before the crest); the hold of a
rising rail (about 38 ns at tt 27 C) is how long after PC's edge the *next* datum must
wait, which in a pipeline is always met (it arrives three quarters of a period later).

## Cost and accuracy

CPU of one cell at one point (`/usr/bin/time` of `rotary lib characterize --cell
<cell> --corner <c> --temp <t> --out <file>`, user time; 2026-12-20 on the
8-core machine of that day, at 7f2487a, with other runs beside it on other
cores; the FET models cut to four devices, 28b849d):

| cell, point | this characterizer | the bisection (41b192d) |
|-------------|-------------------:|------------------------:|
| buffer, tt 27 C | 44 s (delay run 7.7 s; the constraint run 16 searches, 206 transients) | 81 s (the same day; 55 to 75 s on 2026-12-17) |
| buffer, ss -40 C (both max_capacitance searches) | 61 s | 80 to 140 s (2026-12-17) |
| buffer, tt -40 C (both searches) | 56 s | 80 to 140 s (2026-12-17) |
| AND2, tt 27 C | 189 s (delay run 66 s; 64 searches, 563 transients) | (not possible: one input pair only) |
| OR2, tt 27 C | 218 s | |

At 514cd5c, with three pulse slots a rail instead of two (idle sine sources in
every transient), AND2 took 241 s and OR2 249 s; the figures are the same to the
last digit. spec `[benchmarks]`.charz_cpu_s_per_cell_point_max is 60 s for a
two-input cell: missed by more than three times, UNMET.md `charz-cpu/2-input`.
Where it goes, for AND2: the delay run holds 66 cycles (the de Bruijn pattern
over 4 vectors) at 7 loads, 9.7 s a load of which 1.9 s are the `meas` lines,
and the constraint run 4 rails x 4 kinds x 2 histories x 2 loads = 64 searches of
8.8 transients on average (warm starts: the first search of a figure takes 13 to
18 transients, the next ones 8 to 9), each transient 1.75 periods at a 50 ps
step, about 0.22 s of CPU.

What was measured and not taken (buffer, tt 27 C, 2026-12-20):

* Many copies of the cell in one transient, one per point of a ladder of input
  times: the CPU grows with the copies (1, 8 and 16 copies: 0.17, 1.5 and 2.9 s
  a transient), so a ladder of k copies buys log2(k + 1) bits of the boundary
  for k transients' CPU, against one bit a transient by bisection. Model loading,
  which copies would share, is 1.0 s a run and paid twice a point.
* A continuous margin searched by regula falsi: the correct/wrong margin jumps
  where the latch decides (+0.05 to -1.47 V within 0.25 ns for the setup of A
  rising, +0.0007 to -1.62 V for the hold of A falling); only the hold of a
  rising rail is smooth.
* A larger step. 100 ps halved the constraint run's CPU (22.7 against 40.9 s) and
  moved the results by up to 47 ps (0.26 %, the setup of a falling rail); a
  natural step (ngspice's own control up to 1 ns) cut it to 6 to 11 s but moved a
  hold of a falling rail by 40 ps of 840 (4.8 %) and a hold of a rising rail by
  216 ps, also with `trtol=1` or 0.3. The constraint step stays 50 ps.
* Restarting each transient from a snapshot of the part all transients of a
  search share (14 to 71 % of a transient lies before the earliest edge that the
  warm bracket moves). ngspice can do it: `stop when time = ...`, `tran`,
  `snsave <file>`, then for each step `remcirc`, `snload <netlist> <file>` (the
  netlist without its `.control` section: the circuit is read again, so every
  `alter` is made again after it), the `alter` lines and `resume`. On the buffer's
  setup of A rising at 20 fF the resumed part took 1006 time points against the
  whole transient's 2611, but the high output's margin over the hold interval came
  out 0.0112 V against 0.0051 V in the uninterrupted transient, at the boundary
  where the verdict flips (2026-12-20, a deck written for the purpose in a
  scratch folder, not kept). Not used
  until that difference is understood (a source's start time set after the
  snapshot may not become a breakpoint of the resumed run).

Accuracy against the bisection: `tests/lib_liberty.rs`
(`the_characterizer_agrees_with_the_bisection_it_replaced`) compares every
figure of the six committed files with the bisection's, kept in
`tests/cases/lib/bisection/`: all within the committed-Liberty tolerance (1 % or
0.5 ps; largest at tt 27 C 0.14 %, the setup of A_N rising, -12.5840 against
-12.5664 ns, the width of the new search's last bracket), except three entries of
X_N's recovery at ss -40 C that the new histories made larger (cell_fall at 8 and
14 fF, +1.2 and +3.0 %; fall_transition at 14 fF, +1.8 %), which the test lists
by name and requires larger. The delay step of 50 ps moved the buffer's delays by
at most 1.4 ps (0.11 %, cell_rise of X_N at 0.5 fF, tt 27 C) against 10 ps.

**The whole library in CI.** Extrapolated from the figures above to the 19 logic
cells of the spec at the six CI points, with the number of searches and cycles
each cell's function gives (per point: one-input cells about 50 s, four of them;
two-input cells that one value of the other input sensitizes, AND2-like, about
200 s, nine: ECRL, _lvt and PAL AND2 and OR2, CEPAL NAND2, OR2 and NOR2; XOR2-like,
twice the histories, so the constraint run twice AND2's 123 s, about 310 s, three;
the adder-like, 514 cycles in the delay run and 3 inputs x 2 rails x 4 kinds x 16
histories x 2 loads = 768 searches, with a cell of about three times AND2's
devices, about 6 000 s, three): about 21 000 s a point, 35 CPU-hours for the six
points, against the CI budget of 96 CPU-minutes for the whole of `make test`
(spec [ci] x 0.8). It does not fit, by about twenty times for the
characterization alone, and one point per cell (tt 27 C, 5.8 CPU-hours) does not
fit either. What would: (1) a regeneration keyed by its inputs: each committed
file records a hash of the netlist, the models and the deck that each cell's
figures came from; CI checks that the hashes match what the sources give today
(no simulation) and regenerates only the cells whose inputs changed, plus a
fixed sample point per run; (2) the constraint transients restarted from the part
that all transients of a search share (up to 3 times fewer steps, above); (3) the
adder's delay run on windows per output class rather than per input vector.
None of these is built. Today the released cells are the buffer and the tap, and
the buffer's six points take about 320 s of CPU in `tests/lib_liberty.rs`.

## Pins

* `PC`: `direction : input; clock : true;` never a pg_pin (OpenSTA silently
  drops every path through a cell whose power-clock is a pg_pin). Its `capacitance`
  is the charge PC delivers over evaluate (trough to crest) at the lightest load,
  divided by A: the power-clock's load per cell. STA treats PC as an ideal clock.
* Each input pin (`A`, `A_N`, ...): `capacitance` = the charge the rail delivers
  over its rise (trough to crest of its pulse) divided by A, the largest over the
  delay run's cycles and loads.
* Each output pin (`X`, `X_N`, ...): `max_capacitance` of the pin (above), `max_transition : 20` (spec),
  no `function` (the edge arcs and timing checks carry the behaviour).
* `area`: width x height of the cell's MACRO in the committed LEF
  (`lef/rotary_slice_sky130.lef`), in um^2; compared like every other figure.
* `pg_pin (VPB)`: `pg_type : nwell`, `voltage_map (VPB, 1.8)`;
  `pg_pin (VGND)`: `pg_type : primary_ground`. The cell has no DC supply pin.
* `rs_tap_1`, the well and substrate tap, is a cell of every file: `area` from its
  MACRO in the LEF (1.02 x 7.48 = 7.6296 um^2), `pg_pin (VPB)` (`nwell`) and
  `pg_pin (VGND)` (`primary_ground`), and no logic pins, so that STA and netlists
  that hold taps accept it. OpenSTA reads it with no warning.

Library attributes from the spec `[liberty]`: `time_unit "1ns"`,
`capacitive_load_unit (1, ff)`, `voltage_unit "1V"`, `leakage_power_unit "1nW"`,
50 % delay thresholds, 50/80 % slew thresholds with `slew_derate_from_library 0.5`,
`default_max_transition 20`,
`nom_voltage 1.8`, `nom_temperature` of the file; `default_max_capacitance` is the
smallest output pin's max_capacitance (above).
Numbers are written with 4 decimals (0.1 ps), so regenerated files compare exactly
on the same machine.

## What the files say (extracted netlist)

| point | cell_rise X at 1 / 20 fF | cell_fall X at 1 / 20 fF | fall_transition X at 20 fF | max_capacitance X / X_N | setup A rise / fall | hold A rise / fall | C(A_N) | C(PC) |
|-------|------|------|------|------|------|------|------|------|
| tt 27 C | 1.387 / 3.727 ns | 0.101 / 1.392 ns | 17.3 ns | 20.00 / 20.00 fF | -12.60 / -18.32 ns | 38.46 / -0.84 ns | 1.31 fF | 11.2 fF |
| tt -40 C | 2.666 / 4.895 ns | 0.144 / 5.416 ns | 25.4 ns | 11.96 / 12.52 fF | -12.61 / -18.43 ns | 38.10 / 1.51 ns | 1.31 fF | 14.9 fF |
| tt 125 C | 0.160 / 2.194 ns | 0.078 / 0.744 ns | 16.1 ns | 20.00 / 20.00 fF | -13.09 / -17.95 ns | 38.89 / -3.60 ns | 1.31 fF | 6.1 fF |
| ss 27 C | 2.524 / 4.881 ns | 0.174 / 3.342 ns | 21.1 ns | 17.21 / 17.94 fF | -11.15 / -18.43 ns | 37.77 / 1.30 ns | 1.47 fF | 12.6 fF |
| ss -40 C | 3.787 / 6.037 ns | 0.308 / 23.275 ns | 60.9 ns | 5.12 / 5.56 fF | -11.32 / -18.43 ns | 37.41 / 3.47 ns | 1.47 fF | 14.6 fF |
| ss 125 C | 0.843 / 3.325 ns | 0.120 / 1.130 ns | 16.7 ns | 20.00 / 20.00 fF | -11.33 / -18.43 ns | 38.21 / -1.34 ns | 1.47 fF | 7.4 fF |

(The files are the reference; this table is a reading aid, read off the committed
files of cc910b3.) A setup of a falling
rail near -18.44 ns (= -T/4) means the old datum's rail may still be at 50 % at
PC's crest, the start of the interval in which the output is judged. PC's capacitance
grows in the cold because the low output's pFET and nFET conduct together until
the high output has risen far enough to turn that pFET off: the charge PC delivers
over evaluate includes that current.

**Open point.** At -40 C (tt and ss) and at ss 27 C, the recovered output's
fall_transition exceeds the library's max_transition (20 ns) at the heaviest loads
(up to 61 ns at ss -40 C, 20 fF): the pFET that returns the charge is nearly off
near the 50 % point in the cold. The files say so through each pin's
max_capacitance (the table above); at ss -40 C both X and X_N miss the FO4 floor
(6.8756 fF: X by 1.76 fF, X_N by 1.32 fF), listed in UNMET.md as
`liberty-fo4-floor/rs_ecrl_buf_1`.

Cross-check: every entry type of these files is measured again by the independent
bench (`src/indep`, section "Cross-check" below); at the six CI points they agreed to
within 0.20 % (`rotary sim resim`, 2026-12-17, on the files of that day; the
files of issue 17 pass `tests/sim_indep.rs` at 5 %, and its agreement table below
was not measured again).

**Extra corners.** `make liberty-extra` writes ff and fs at all three temperatures
and sf at 27 and 125 C (run of 2026-12-20 at f1248af; the
files are not committed; 413 s of CPU for the nine points). At sf -40 C the run
stops with an error: in the delay run X does not rise through 50 % of the
amplitude in cycles 6 and 7 (the second and third 1 in a row: after a high cycle it
has not recovered below 50 %, so no rising crossing exists), and X_N does not
fall through 50 % in cycle 8, already at 0.5 fF (the pFET that returns the charge
turns off first). The characterizer refuses to tabulate it rather than write a
figure that belongs to another cycle; UNMET.md `liberty-extra-corners`. Of the
extra points, only sf 27 C has an output whose transitions reach max_transition
within the table: max_capacitance 7.7708 fF (X) and 8.1345 fF (X_N); every other
one is 20 fF. (On 2026-12-17, with the five-cycle pattern, sf -40 C failed from
8 fF on and sf 27 C gave 8.4504 and 8.9128 fF: the de Bruijn pattern's repeated 1s
and its 1 after a recovery are the slower histories.)

## Cross-check: the independent bench

`src/indep` measures every entry type of these files, and every figure of
`reports/<cell>.json` of every drawn logic cell, again, with code that shares
nothing with the characterizer (`src/charz`), the chain bench and the report
(`src/bench`) or `flow::ngspice`: its own decks (`deck.rs`, `.control` sections
with `meas`; `chain.rs`, `wrdata` of the waveforms folded in Rust), its own ngspice
runner and result reader
(`run.rs`), its own timing formulas (`data.rs`, written from this page and the
report's definitions), its own Liberty reader (`liberty.rs`) and its own reader of
the chain's stimulus files (`stimulus.rs`). It reads only the spec, the kit,
`crate::paths`, `crate::library` (which cells are drawn) and the files it checks; no
code of it names a cell. The Liberty entries are measured for the logic cells the
Liberty file of the point holds (its `cell` groups; today the buffer), the report's
figures for every drawn logic cell (the spec's cells that `crate::library` draws).

    rotary sim resim [--cell C] [--corner tt --temp 27] [--netlist f.spice] [--liberty f.lib] [--report f.json]

measures each cell (every drawn logic cell without `--cell`) at one point (tt 27 C
by default, the comparison point), prints the bench's figures, then each
comparison (the Liberty file's entries when it holds the cell, the report's figures
always), and fails on a miss that UNMET.md does not list; a missing Liberty file,
report or stimulus file is an error, not a skip. `tests/sim_indep.rs` runs it at the
six CI points for every cell.

How it measures (the definitions are the ones above; the code is its own):

* Inputs are B-sources: a pulse with 50 % crossings `up` and `down` is
  E(t - up) - E(t - down), E(tau) = A/2 (1 + sin(w tau)) for |tau| <= T/4, 0 before and
  A after. A nominal pulse is the phase-3 sine from trough to trough; where a
  bisection moves `down` closer than T/2 to `up`, the pulse is truncated as the sum says.
* Delay tables: one transient (10 ps maximum step, reltol 1e-5) with seven copies
  of the cell side by side, one per index point of the tables (0.5, 1, 2, 4, 8, 14
  and 20 fF) on both outputs, each behind its own 0 V meters on PC, A and A_N. The
  data are the bench's own pattern, written by hand: cycle 0 settles, then
  1 1 1 0 1 0 0 0 1 1, which holds every (previous, present, next) triple of bits
  in another order than the characterizer's de Bruijn sequence (`indep::DATA`;
  up to issue 17 it was 0 1 1 0 0, at 0.5, 4, 8 and 20 fF only: a copy with
  cell_rise x2 at 1 fF passed). Each figure is the worst over the cycles where its
  output is high (a unit test puts the worst first at one load and last at the
  other); a crossing outside its quarter is an error.
* max_capacitance of an output: the largest load, with both outputs loaded alike as
  in the tables, at which its rise_transition and fall_transition (worst over the
  pattern's histories) stay within max_transition_ns; table_max_load_ff when they
  pass there. Otherwise the table loads bracket it and five Illinois steps (regula
  falsi that halves a stale end; one transient each, one cell copy per searched
  output) narrow the bracket; the passing end is the value. Final brackets (X / X_N,
  2026-12-17): 0.41 / 0.30 % at ss -40 C, 0.09 / 0.12 % at tt -40 C, 0.015 / 0.005 %
  at ss 27 C.
* Setup and hold: the eight experiments of the table above, at 0.5 and 20 fF, the
  larger kept; one cell copy whose pulse instants are DC sources (in ns) that `alter`
  moves. Each bisection checks both ends first (the run stops if the passing end
  fails or the failing end passes), then halves until the interval is within 0.1 % of
  the value or 1 ps (at most 18 steps); the passing side is the value. 50 ps maximum
  step, reltol 1e-5. Correct output: the high one >= ecrl_track_frac x V(PC) and the
  low one <= ecrl_low_max_frac x A over [1.5 T, 1.75 T].
* Pin capacitance: charges by `meas integ` of the meters, as defined above; area
  from `SIZE w BY h` of the cell's MACRO in the committed LEF.
* The report's figures: on the bench's own replica of the chain, below.

The gate: |claimed - measured| <= 0.05 x |measured| (spec [tolerance].independent_sim_rel,
no absolute floor), for 70 Liberty entries a point of each cell the Liberty files
hold (4 tables x 2 outputs x 7 loads, 8 constraints, 3 capacitances, area, 2
max_capacitance) and 6 report figures a point of each drawn logic cell: 420 + 5 x
36 = 600 in all today (the energy figures of docs/energy.md, the FO4 energy among
them, are tests/sim_energy.rs's). Misses are the UNMET figure
`independent-sim/<cell>`, a point per entry (`tt_027C/X/cell_fall/0.5fF`,
`tt_027C/report/energy_fo1_fj_per_cycle`), its value the relative disagreement;
each cell is judged apart, and a failing verdict names the cells that fail (the
energy figures' points of the same row are judged by tests/sim_energy.rs, these
by tests/sim_indep.rs). The delay entries are also held to the single-arc rule
(resim_arc_rel 5 % or resim_arc_abs_ps 2 ps). The low rail is compared as its
margin, low_margin_v (below, "Near zero").

Measured agreement with the committed files and report (22-track layout;
`rotary sim resim` at the six points, 2026-12-17; largest disagreement over the
six points, in % of the bench's figure):

| entry | largest | where |
|-------|--------:|-------|
| cell_rise | 0.02 | tt 125 C X_N at 0.5 fF (109.3 ps) |
| cell_fall | 0.10 | tt 125 C X_N at 0.5 fF: 48.1 vs 48.05 ps (the file's 0.1 ps rounding) |
| rise_transition, fall_transition | < 0.01 | |
| setup rise / fall constraint | 0.20 / 0.13 | ss 27 C A_N rising: -11.131 vs -11.109 ns; tt 125 C A_N falling: -17.947 vs -17.923 ns |
| hold rise / fall constraint | 0.20 / 0.08 | ss 27 C A rising: 37.625 vs 37.701 ns; tt 125 C A falling: -2.3268 vs -2.3248 ns (2.0 ps) |
| capacitance (A, A_N, PC), area | < 0.01 | |
| max_capacitance | < 0.01 | ss -40 C X: 5.9531 (the file) vs 5.9532 fF |
| report figures of every cell | see "The chain replica" below | |

The constraints differ most because the two bisections stop on different grids (the
characterizer's after 18 steps, the bench's at 0.1 % or 1 ps) and because the step
matters there. The step's share was measured on 2026-12-16 on the 24-track layout
as first placed (8.16 um, before the re-placement of issue 6), and not repeated
since (no documented command changes the steps): the bench's bisections at a 20 ps
instead of 50 ps maximum step moved by at most 40 ps (0.33 % of a 12.5 ns setup at
20 fF), and by 0.6 ps for the hold of a falling rail (then -0.39 ns at tt 27 C,
where 5 % is 20 ps; -0.69 ns in the committed file). The delay run at 5 ps
instead of 10 ps changed no delay or transition by more than 0.004 %.

**Near zero: the low rail.** The highest low rail at the crest lies, over the six
points, between 0.05 mV below and 1.91 mV above ground (the report's informative
table), which a relative comparison cannot judge (at 4 decimals an earlier report,
of 2026-12-16 at 24 tracks, wrote 0.0000 V where the bench measured 0.5 uV or
-14 uV: 100 % apart). At full precision the chain's and the bench's samples agree
within 0.03 uV at all six points (2026-12-17, 22 tracks: `rotary sim chain`
against `rotary sim resim`; at ss -40 C -49.719 vs -49.717 uV), although the chain
runs at ngspice's default reltol and the bench at 1e-5; at 24 tracks (2026-12-16)
they differed by 11 uV at ss -40 C (-62 vs -51 uV), put down then to that
difference of reltol. (Those were the buffer's chain and the bench's former
replica of it, 32 cycles at 20 ps; the replica below runs at the default reltol,
and its low_margin_v agrees with every report within 0.06 %.)
The report therefore gives the low rail as its margin to the spec's limit,
low_margin_v = 0.18 V - (highest low rail), which is what spec [swing] judges and
which a factor of 2 or a swapped rail moves by far more than 5 %; the level itself
is listed in the report's informative table (in mV).

Cost of the Liberty part (2026-12-17, 22 tracks, `rotary sim resim` one point at a
time, two ngspice at a time, on a shared machine where the same point took 88 s of
CPU in one run and 124 s in the next): 80 to 135 s of CPU a point, 675 s for the
six, 7 minutes for the six points one after the other. Wall time of each run (one
ngspice on a core, model loading included): delay run 11 to 16 s, max_capacitance
search 20 to 31 s where needed, bisections 39 to 73 s (the former buffer chain,
31 to 46 s, is now the replica below). On 2026-12-16, at 24 tracks, the six took 425
to 465 s of CPU (about 75 s a point: delay run 5 s, search 13 s, bisections 30 s,
chain 22 s, 4 s of model loading per run), about 4 minutes on two cores with two
ngspice at a time. In the run of `tests/sim_indep.rs` below (2026-12-18) the
buffer's Liberty runs took 613 s of the 1721 s of ngspice CPU (596 of 1716 s on
2026-12-17).

### The chain replica

`src/indep/chain.rs` builds the report's chain again from the report's definitions
(`reports/<cell>.md`) and reads the vectors from `tests/cases/sim/<cell>_chain.txt`
with its own reader (`stimulus.rs`: every line must be `cell`, `window`, `held` or
`stage k <input> <bits>`, each once, the bits of equal length, the window opening
after spec [energy].settle_cycles, and each stage's first input what the stage
before computes by the spec's function; anything else is an error naming the file
and the line). For a cell with inputs I0.. and outputs Q0..:

* stages 0-3, stage k on phase k with a SIN source of its own; stage k+1's I0 pair
  is stage k's Q0 pair; every other input, and stage 0's I0, an ideal dual-rail
  signal on the phase before the stage's: true rail = bit(t) x V_{k-1}(t),
  complement (1 - bit(t)) x V_{k-1}(t), with V_p written from `time` in a B-source
  (not taken from the stage sources) and bit(t) unit steps `u(time - t)` at the
  phase's troughs (the chain bench: a PWL switching within 2 ps, times its own
  phase source);
* every output pair that drives no stage drives the I0 pair of a held copy on the
  next phase (the `held` line: a held 1 is the true rail following the phase
  before, the complement at 0; a held 0 the other way round), each on a phase
  source of its own; one VPB source for every copy (the comparison load, the FO4
  energy, is a circuit of its own since issue 15: docs/energy.md, "The
  independent bench");
* the run writes, with `wrdata`, every time point of stage 2's output rails, its
  phase and the powers -v i of stage 2's and the VPB source (the row
  count checked against ngspice's accepted time points), and Rust
  folds them (`chain::fold`; the chain bench: a `.meas` per sample): crest_high_v
  and low_margin_v from the rail that should hold the 1 and the one that should hold
  the 0 by the spec's function of the stage's vector (the chain bench: the higher
  and the lower of the two), at every crest of stage 2, every cycle, linear
  between time points (the report's levels are the middle stage's since main's
  3709396; the chain bench's gate still judges every stage); track_margin_v the least of (the rail
  that should hold the 1) - ecrl_track_frac x V(PC) at the time points from each
  crest to its end of hold and at both ends; energy_fo1 the trapezoidal integral
  of stage 2's power plus the VPB power's integral divided by the copies on it,
  over the window, per cycle; pc_to_x the mean, over
  the window's cycles where stage 2's Q0 rises from low, of the time from PC's 50 %
  rising instant (exact: the source is an ideal sine) to Q0's first 50 % rising
  crossing after the trough. Written once and read once, the waveforms leave the
  adder's run 10 s outside the transient (model loading included) where the `meas`
  commands of an earlier version left 35 s (159 -> 114 s of CPU at ss -40 C, the
  figures the same to 0.01 %).

**Why the whole chain.** The report's figures are stage 2's, but two cheaper
replicas were tried and refused (`tests/sim_indep.rs`, 2026-12-18, against the
reports of 4111937; the first at 8431673, the second as an uncommitted change of
f9e6d63's replica):

* stages 1 to 3 only, stage 1 driven by ideal signals with its data: the FO1
  energy came out 43 % high for the buffer at tt -40 C (10.849 against 7.598 fJ),
  51 % at ss -40 C, 17 % at ss 27 C, and 12 to 18 % high for AND2 and OR2 in the
  cold; only the 125 C points agreed. A cell's recovered rail does not return to
  0 V as the ideal signal does (its pFET turns off near its threshold), stage 1
  sees that from stage 0, and stage 2 sees it through stage 1; the colder, the
  higher the threshold and the larger the difference.
* the whole chain less the held copies on stage 0's other outputs and on stage 3's
  outputs: the adder's stage-2 figures moved by at most 0.04 % at ss -40 C (a run
  of its own, 87 -> 57 s), but the XOR2's FO1 energy came out 2.6 % high at tt
  -40 C and AND2's pc_to_x 1.9 % low at tt 125 C: an ECRL gate's input charge
  depends on its outputs' load, so stage 3's held copy is part of stage 2's load.

**One run a corner.** The replicas of a cell at one corner (until issue 15 only
those with the same load: the comparison load was then in the tt 27 C replica)
share one ngspice run: the models load once,
and `option temp=` comes before each transient, whose waveforms go to a file of
their own (`chain::deck_temps`). ngspice's count of accepted time points adds up
over the transients of a run (`rusage accept` after the second prints the sum of
both), so each file's row count is checked against its count less the one before
(`run::Results::time_points_each`); read as each transient's own count, it failed
every grouped run of the CI run of 1842cc1. A grouped run's waveforms are those of
separate runs to the last digit (the buffer at ss -40 and 125 C, compared file
against file).

**Step.** 500 ps largest step since 3f4b233 (300 ps, as the chain bench, before it: see
"500 ps" below), ngspice's default reltol and
its KLU solver (as the chain bench since main's 7ca90a9; 9 % less time on the
adder, the figures the same to 0.01 %); the data sources place no breakpoints (the
chain bench's PWL does, two per change); time points only around the edges that
pc_to_x measures, the window's cycles where Q0 rises from low (the chain bench now
the same edges, every 100 ps from 0.5 ns before to 8 ns after PC's crossing): every
100 ps from 1 ns before PC's 50 % crossing to 1 ns after it, then every 300 ps to
8 ns after it (the corners of a PWL source of their own); a crossing outside that
window is an error. Measured once against runs at 20 ps and reltol 1e-4
(2026-12-17, 22 tracks, with the replica's `meas` version, whose figures the
present one gives to 0.01 %; difference in % of the fine-step figure; the chain
bench's row from the reports of bc71ee3, before main's 7ca90a9):

| run | buf tt 125 C | buf tt 27 C | XOR2 tt 27 C | adder ss -40 C |
|-----|--------------|-------------|--------------|----------------|
| this replica: energy FO1 / FO4, pc_to_x | -0.20 / -, -0.03 | -0.32 / -0.22, +0.06 | -0.16 / -0.20, +0.05 | -0.13 / -, -0.01 |
| the chain bench (the report) | -0.18 / -, +0.23 | -0.17 / -0.15, -0.06 | -0.20 / -0.13, -0.04 | -0.21 / -, -0.01 |
| replica at 400 ps | -0.58 / -, -0.03 | -0.53 / -0.31, -0.10 | -0.17 / -0.29, +0.01 | |
| replica at 500 ps, edges from 0.2 ns before | -1.21 / -, -3.50 | -1.19 / -0.75, -0.22 | -0.80 / -0.66, -0.13 | |
| replica at 700 ps | -2.1 / -, -0.65 | -2.0 / -1.7, -0.54 | -0.21 / -0.53, -0.27 | |
| 300 ps, no time points at the edges | -0.37 / -, -2.80 | | +0.75 (pc_to_x) | |

The levels and margins (crest_high_v, low_margin_v, swing_v, track_margin_v) are
within 0.1 % in every run at 300 to 500 ps (they were then measured over the DUT too). The energies come out low at larger
steps, and letting ngspice choose the steps by its truncation error does not help:
with chgtol 1e-16 or 1e-17 (the cells' node charges, about 2 fC, lie below the
default 10 fC, so its error control never acts) and a 1 or 2 ns largest step the
energies were 2 to 21 % low. Without time points at the edges the crossing moves
by 2.8 % at tt 125 C (0.15 ns), and a cubic through the 300 ps points moves it
further (-6 %): the level at the crossing, not the interpolation, needs the steps,
from about a ns before it (time points from 0.25 ns before, every 25 ps: -0.51 %;
from 1 ns before, every 100 ps: 0.01 %).

**500 ps** (after 3f4b233, for the CI's time). The replica at 500 ps against 300 ps,
both with the edges' time points above (a scratch program outside the repository
that calls `indep::measure_all` with one cell's chain targets at one corner, built in
two worktrees of 3f4b233, one with CHAIN_MAX_STEP_S changed; 2026-12-19, six to eight
ngspice at a time on this 8-core machine; largest change over the run's three
temperatures, % of the 300 ps figure, and ngspice CPU s of the run):

| run | energy FO1 | pc_to_x | levels and margins | CPU s (300 / 500 ps) | time points |
|-----|-----------:|--------:|-------------------:|---------------------:|------------:|
| buffer tt | -0.54 % (125 C) | -0.11 % | -0.21 % (track_margin_v, 125 C) | 5.7 / 4.5 | 2947 / 1935 |
| AND2 ss | -0.48 % (125 C) | -0.22 % | +0.05 % | 19.5 / 12.9 | 10241 / 6390 |
| XOR2 tt | -0.17 % (125 C) | -0.24 % | +0.21 % (track_margin_v, 125 C) | 14.7 / 10.8 | 5250 / 3477 |
| XOR2 ss | -0.14 % (125 C) | -0.10 % | +0.07 % | 15.3 / 11.1 | 5250 / 3477 |
| adder tt | -0.14 % (125 C) | -0.09 % | -0.04 % (low_margin_v, 27 C) | 356.1 / 271.5 | 19076 / 12742 |

The energies come out low by about 1 % against a fine-step run, as the table above
has it, and the delays stay within 0.25 %; against independent_sim_rel (5 %) the
comparison keeps its margin.

**Agreement with the reports** (`tests/sim_indep.rs` at f9e6d63, 2026-12-18,
against the reports main regenerated at 4111937; largest disagreement over the five
cells and six points, in % of the replica's figure):

| figure | largest | where |
|--------|--------:|-------|
| crest_high_v, swing_v | < 0.01, 0.01 | XOR2 tt 125 C, adder tt 27 C |
| low_margin_v | 0.06 | XOR2 tt 125 C: 0.1776 vs 0.17771 V |
| track_margin_v | 0.21 | XOR2 tt 125 C: 0.0963 vs 0.09651 V |
| energy_fo1_fj_per_cycle | 0.57 | buffer tt -40 C: 7.5979 vs 7.6415 fJ |
| energy_fo4_fj_per_cycle | 0.06 | AND2 tt 27 C: 8.9986 vs 9.0042 fJ |
| pc_to_x_ns | 0.45 | OR2 tt 125 C: 0.2046 vs 0.2037 ns |

**Cost** (ngspice CPU s of each replica, user + sys from the shell's `times`
around the run, by cell and point, from the same run; a grouped run's CPU is shared
out evenly between its temperatures, so the points of one run show the same
figure; two ngspice at a time, while a CI run used two other cores of the machine):

| cell | tt -40 | tt 27 (+FO4) | tt 125 | ss -40 | ss 27 | ss 125 | six points | time points a run |
|------|-------:|-------------:|-------:|-------:|------:|-------:|-----------:|------------------:|
| buffer | 5.9 | 11.9 | 5.9 | 4.2 | 4.2 | 4.2 | 36 | 2947 |
| AND2 | 7.2 | 17.4 | 7.2 | 6.3 | 6.3 | 6.3 | 51 | 10241 |
| OR2 | 7.2 | 12.3 | 7.2 | 6.9 | 6.9 | 6.9 | 47 | 9999 |
| XOR2 | 8.7 | 19.2 | 8.7 | 6.7 | 6.7 | 6.7 | 57 | 5250 |
| adder | 132.6 | 284.9 | 132.6 | 122.3 | 122.3 | 122.3 | 917 | 19076 |
| all | | | | | | | 1108 | |

The whole `tests/sim_indep.rs` took 1721 s of ngspice CPU (the buffer's Liberty runs
613 s, the replicas 1108 s), 15.4 minutes on two cores. The adder is 83 % of the
replicas, and its tt 27 C run with the comparison load (20 copies of the adder over
66 cycles) 285 s alone. Before the grouping (2026-12-17, one run a point) the
replicas took 1120 s: the model loading saved (about 6 s a run, 15 runs) is below
what this machine varies by from run to run: the same adder deck took 87, 101 and
146 s of CPU in three runs on 2026-12-18. Against the chain bench (docs/chain.md,
"Cost"): the replica holds the same copies, and a transient of the adder at ss -40 C
took 108 s of CPU in the replica (19076 time points) and 137 s in the chain bench
(24889 time points: its PWL data sources place two breakpoints a change), the two
run side by side on 2026-12-18.

## How OpenSTA reads it

With `rising_edge`/`falling_edge` arcs and `setup_rising`/`hold_rising` checks,
OpenSTA treats each cell as an edge-triggered register on its PC
("Startpoint: s0 (rising edge-triggered flip-flop clocked by PC0)"). In the 4-stage
chain under `sdc/rotary_slice_ecrl.sdc`, stage k launches on PCk's rising edge and
stage k+1 captures on PC(k+1)'s rising edge a quarter period later: setup paths of
groups PC1..PC3 on both rails, and hold paths launched by the next cycle.

The wrapper `flow::sta` runs `sta` in a run folder, returns warnings, errors and
every reported path with its slack, and fails a run that did not reach the end of
its script; `StaResult::verdict(captures)` fails on any warning, any error, no
path, a report line it cannot read, a path whose slack is not its required and
arrival times' difference, or a path not met (labelled VIOLATED or below zero;
zero slack meets), and unless each clock of `captures` shows its number of setup
and of hold paths and no other clock captures. The chain's captures come from the
spec: stages 1..3 on the [sdc] ecrl_clocks after the first, each on both rails of
the cell's inputs (`flow::sta::pipeline_captures`).

## Verilog model

`verilog/rs_ecrl_buf_1.v` is written by hand from the function and from what each
Liberty figure means (the experiments above); its header comment states the same
rules. `USE_POWER_PINS` adds VPB and VGND. It runs under
`iverilog -g2012 -gspecify` with no warning (also with `-Wall`).

**Numbers.** Every number is a specparam between the lines `// BEGIN LIBERTY
NUMBERS` and `// END LIBERTY NUMBERS`: the specify delays (`tpd_pc_x_rise` is
`cell_rise` of X's `rising_edge` arc at 1 fF, `charz::VERILOG_LOAD_FF`, an index
point, so no interpolation; `tpd_pc_x_fall` is `cell_fall` of the `falling_edge`
arc; the same for X_N) and the constraints of each input pin (`tsetup_a_rise` is
A's `setup_rising` `rise_constraint`, `thold_a_n_fall` A_N's `hold_rising`
`fall_constraint`, and so on). They are the tt 027C figures. After the Liberty is
regenerated, `rotary lib verilog` (or `make verilog-numbers`) rewrites them from
`liberty/rotary_slice_sky130__tt_027C.lib` (`--liberty` picks another file), then
checks the result against the Liberty and writes nothing if it still differs. The
specify block, the `$setuphold` checks and the behavioural windows all use these
specparams, so they carry the same values.

**Data.** A datum is a pulse on one rail: A for 1, A_N for 0, dual-rail return to
zero, as every ECRL output is (a rail that stays high into the next evaluation is
the previous datum falling late, not a new datum). Times are measured from PC's
rising edge C of the evaluation; "a limit itself passes", as in the bisections.

| rule | from the experiment | otherwise |
|------|---------------------|-----------|
| the datum's rail rises at or before C - `tsetup_<r>_rise` | setup of a rail rising | x |
| a rail that rises after C - `tsetup_<r>_rise` and before C + `thold_<r>_rise` | hold of a rail rising (the next datum rises early); also the late end of a setup | x |
| a rail that rises after C, by C - `tsetup_<r>_rise`, while C's datum is already there | a second datum (hold of a rail rising, its early part) | x |
| the rail of C's datum falls at or after C + `thold_<r>_fall` | hold of a rail falling | x |
| the rail of the previous datum falls at or before C - `tsetup_<r>_fall` | setup of a rail falling | x |
| no datum by C + max(-`tsetup_a_rise`, -`tsetup_a_n_rise`); a datum on both rails; two pulses of one rail for one evaluation; a rail or PC at x or z where a rise or fall would break a rule | - | x |

With the tt 27 C numbers: A's datum may rise up to 12.63 ns after C (until then
both outputs stay 0, then they follow the datum: X rises at the later of C +
`tpd_pc_x_rise` and the datum's arrival); it may fall from 0.69 ns before C on
(it is then 0 at C and still counts); the previous datum's rail may still be high
at C and fall up to 18.33 ns after it; and the next datum may not rise between
12.63 and 38.33 ns after C.

**Why the dual-rail context.** The two limits of a falling rail bound different
data: `tsetup_<r>_fall` the previous datum's fall, `thold_<r>_fall` this datum's
fall. Their sum is negative (tt 27 C: -18.33 + -0.69 ns), so a plain window (a
fall between C - setup and C + hold is a violation) is empty and cannot tell a
late fall of the old datum from an early fall of the new one. The model keeps,
for each rail, what its present pulse carries: the datum of the next evaluation
(it rose after the setup limit of the last rising edge of PC, or before the first edge), the datum of this
evaluation (it was pending at C, or rose late within the setup limit while C had no
datum), or the previous datum still high at C. Each fall is judged by the limit of
what it ends. The hold of a rising rail is judged whatever the rail carried
(the experiment had the datum on the other rail); a rail that carried C's datum and
rises again within it is flagged too (pessimistic; it cannot happen in a pipeline,
where the next datum rises three quarters of a period after C).

**Violations.** X and X_N become x when the violation is seen and stay x until the
next rising edge of PC, also after PC's falling edge: the hold of a rising rail
(about 38 ns) ends after the falling edge at T/2 = 36.9 ns. A rail that rises in
the forbidden window still carries the datum of the next evaluation, so the x ends
at the next edge when that datum meets its own limits; if it falls before that
edge, it was the violated evaluation's late datum and carries nothing into the
next one, which judges its own datum alone. (Up to issue 17 such a pulse stayed
pending: a datum 30 ns late, or one past its setup limit followed by the other
rail's datum within its limit, left the next evaluation x as well. Both cases,
on each rail, are `tests/cases/lib/rs_ecrl_buf_1_recovery_tb.v`, run by
`tests/lib_verilog.rs` with the numbers of every committed file, and a copy of the
model with the old rule fails it.)

**Timing checks.** The specify block has one `$setuphold(posedge PC, <edge> <pin>,
tsetup_<pin>_<edge>, thold_<pin>_<edge>, notifier)` per input pin and edge (the
Liberty's pairs; SDF annotates the same pairs), and `always @(notifier)` makes the
outputs x until the next rise of PC. Icarus Verilog 13 does not run timing checks
(for each one it warns "Timing checks are not supported"), so they are inside
`` `ifndef __ICARUS__ ``; under iverilog the behavioural windows give the x, and
they do in every other simulator too. A simulator that runs the checks must honour
negative limits (e.g. VCS `+neg_tchk`): one that clamps them to 0 flags a late
datum that the Liberty allows. For a falling rail, setup + hold < 0, so a
simulator's own check has an empty window there: only the behavioural check sees
those violations.

`verilog/rs_tap_1.v` is the tap: an empty module without `USE_POWER_PINS`, the
pins VPB and VGND (inout, as in the LEF and `schematics/rs_tap_1.spice`) with it.

## Tests

* `tests/lib_liberty.rs`: regenerates the six CI points (two ngspice runs at a
  time) and compares every figure with the committed file: within 1 % or 0.5 ps
  (times), 1 % (capacitances), spec `[tolerance]`; a delay halved in a copy is
  caught and named; a 125 C table replaced by the -40 C one is caught for every
  delay table of X at tt and ss; each output's max_capacitance 2 % off either way
  (ss -40 C and tt 125 C), the tap cell removed, and the tap's area 2 % off are
  caught. The comparison also requires the same cells with the same pg_pins and
  pins. The gate's just-past-limit cases (relative and absolute, above and below)
  are unit tests of `views::liberty::within` (and, for max_capacitance and the
  pinless cell, `compare_covers_max_capacitance_and_cells_without_pins`). It
  also compares the committed files with the bisection's of 41b192d
  (`tests/cases/lib/bisection/`), with the three listed exceptions ("Cost and
  accuracy"). The characterizer's own unit tests (`charz`, `charz::deck`): the de
  Bruijn windows, the experiments and histories of the buffer and of AND2, the
  decks' measurements, each worst-of on unequal inputs in both orders (cycles,
  histories, loads), a search's bracket just within and just past its width
  (relative and absolute), a passing end that fails, a failing end that passes.
* `tests/sim_indep.rs`: the independent bench at the six CI points against the
  committed files and the report, within 5 % (above); planted copies that it must
  catch: every table, constraint, capacitance, area and max_capacitance x2 and /2;
  rise and fall exchanged (delays, transitions, constraints) wherever they differ by
  more than 10 %; setup and hold exchanged; each 125 C table replaced by the -40 C
  one wherever they differ by more than 10 %; the best history, load or cycle kept
  for the worst (min for max) wherever that differs by more than 10 %; every report
  figure of every drawn logic cell x2 and /2 at every point (the FO1 energy, the FO4
  energy at the comparison point among them); FO1 and FO4 exchanged; the FO4 figure
  null or missing at the comparison point, or a number where no comparison load is
  simulated (each refused with the file and the figure named); one cell's FO1
  energy 20 % off while the others are as committed (the verdict names that cell
  and no other, each cell in turn); a stimulus file with a garbled line, and a
  missing one (the replica stops before any run, naming the file and the line). The
  gate's just-past-limit cases (above and below, positive and negative figures; the
  arc rule's relative and absolute kinds) are unit tests of `indep::compare`; the
  stimulus reader's refusals, line by line, of `indep::stimulus`. `rotary sim resim`
  with no Liberty file or report is an error, for every cell. The test prints the
  ngspice CPU of every replica by cell and point.
* `tests/lib_spec.rs`: SDC clocks, uncertainty and derates, Liberty units,
  thresholds and limits (the load index ending at `table_max_load_ff`, each output's
  max_capacitance within it, `default_max_capacitance` the smallest), PC a clock pin
  and not a pg_pin, corner -> RC pairs, all against `tests/fixtures/spec.toml`;
  each output's max_capacitance where its transitions reach max_transition
  (`views::liberty::max_capacitance_issues`, with unit tests just past each of its
  limits on each side); the FO4 floor as the UNMET figure
  `liberty-fo4-floor/rs_ecrl_buf_1` (unit tests of `charz::fo4_figure` at 6 fF and
  5.9999 fF on each pin); the tap cell with the LEF's area, its pg_pins and no
  pins; `rotary lib characterize --kit nokit` says `nokit`.
* `tests/lib_verilog.rs`: Verilog pins, arcs (edge, sense, data rail), specify
  delays and `$setuphold` limits against the tt 027C Liberty (`charz::vcheck`);
  planted faults are caught: a delay or a limit off by the last written digit
  (0.1 ps), a delay halved, swapped edge, sense or rail of a path, a missing
  path, port or power pin, setup and hold exchanged, a sign flipped, the rails
  or edges of a check exchanged, a missing check, a limit that the behaviour does
  not share, no notifier or one that nothing waits on, a number only Icarus
  Verilog reads. Under iverilog (with and without power pins, no warning with
  `-Wall`): the function and delays (`tests/cases/lib/rs_ecrl_buf_1_tb.v`), and
  the eight setup and hold experiments per pin just inside (limit + 10 ps) and
  just outside (limit - 10 ps), plus the nominal timing
  (`tests/cases/lib/rs_ecrl_buf_1_windows_tb.v`). The windows test also runs
  with the numbers of each committed Liberty file, and fails when any limit of
  the model is moved 20 ps either way. `rotary lib verilog` leaves the committed
  model unchanged, rewrites a copy to another Liberty's numbers, and writes
  nothing for a missing file or a model without the numbers block. The tap's
  module has no logic ports and the LEF's pins under `USE_POWER_PINS`.
* `tests/lib_sta.rs`: OpenSTA reads each committed Liberty with no warning and
  finds and meets the chain's setup and hold paths; PC as a pg_pin (no paths) and
  a misspelled `timing_type` (a warning) are caught; the tt 27 C file with its
  setup or hold constraints raised until the worst slack is -0.001 ns fails, and
  +0.001 ns passes. The verdict's cases at -0.001, 0 and +0.001 ns and with one
  clock's paths missing are unit tests of `flow::sta`.
