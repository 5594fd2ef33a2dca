# rotary-slice

rotary-slice generates a SKY130 library of charge-recovery (adiabatic) standard
cells. The cells are ECRL gates, later PAL and CEPAL ones, built as pitch-matched
bit-slices for a 13.56 MHz sinusoidal power-clock. It is written in Rust. The
geometry core writes GDS (gds21), LEF (lef21) and Magic `.mag`. Device order,
diffusion sharing and track assignment are posed in Rust as SMT-LIB2, solved by a
thin script (z3-solver or OR-Tools CP-SAT), and checked again in Rust before
anything is drawn. A pitch that is too tight is reported as `unsat`, with the
binding constraints named; it is never widened. Every cell is signed off with the
kit's own tools: Magic and KLayout DRC, netgen LVS, ngspice on the extracted
netlist with parasitics, OpenSTA and OpenROAD.

## The cells

| cell | function | drawn (GDS, LEF, DRC, LVS, arrays) | chain bench on the extraction, report | Liberty, Verilog |
|------|----------|-----------------------------------|----------------------------------------|------------------|
| `rs_ecrl_buf_1` | X = A | yes | yes | yes |
| `rs_ecrl_and2_1` | X = A & B | yes | yes | a later issue |
| `rs_ecrl_or2_1` | X = A \| B | yes | yes | a later issue |
| `rs_ecrl_xor2_1` | X = A ^ B | yes | yes | a later issue |
| `rs_ecrl_fa_1` | S = A ^ B ^ CI, CO = A & B \| CI & (A \| B), in one phase | yes | yes | a later issue |
| `rs_tap_1` | well and substrate tap | yes | no logic | area and pg_pins |

The spec lists 22 cells and 2 macros in all (the `_lvt` option, the peak
detector, the PAL cells and shaper, the CEPAL cells, the 4-bit adder and the
ALU slice); `UNMET.md` counts those not built yet. Adding a logic cell of a
kind the generator already draws takes a spec entry and a schematic, no code:
docs/adding-a-cell.md.

## Energy beside the kit

Every drawn logic cell's energy per cycle under the comparison load (FO4), on
the sine power-clock at every CI point, beside the kit cell of the same
function extracted the same way and run at 1.8 V DC, and against the
power-clock's ramp time, is in its report and in docs/energy.md (table and
plot, `make energy-docs`). At tt 27 C (`make report`; reports of the buffer,
AND2, OR2 and XOR2 committed in c68bec6, the adder's in b2f4996):

| cell | area (um2) | ours (fJ) | kit cell (fJ), area (um2) | kit / ours | energy falls as the ramp slows |
|------|-----------:|----------:|--------------:|-----------:|------|
| `rs_ecrl_buf_1` | 17.80 | 9.26 | 11.77, 3.75 | 1.27 | yes |
| `rs_ecrl_and2_1` | 27.98 | 5.96 | 8.05, 6.26 | 1.35 | yes |
| `rs_ecrl_or2_1` | 27.98 | 5.94 | 7.98, 6.26 | 1.34 | yes |
| `rs_ecrl_xor2_1` | 43.23 | 9.10 | 21.92, 8.76 | 2.41 | yes |
| `rs_ecrl_fa_1` | 139.88 | 47.49 | 67.12, 20.02 | 1.41 | yes |

Every cell saves energy against the kit cell (the gate, kit / ours >= 1.0);
the buffer, AND2, OR2 and the adder are still under the 1.5 target, each a row of UNMET.md with
its figure. The VGND mesh of each cell (docs/slice.md, "The VGND mesh") is
what cut it from 0.95, 0.90, 0.93, 1.91 and 1.21 (docs/energy.md, "Where the
energy goes"). `tests/sim_energy.rs` measures every one of these figures again
with the independent bench and judges the gates.

Each cell is described once: its `[[cell]]` entry in the spec (name, style,
kind, ports, inputs and outputs with their functions) and its hand schematic,
`schematics/<cell>.spice`. A cell is drawn when the generator has a drawing for
its style and kind and its schematic is committed (`src/library.rs`); the
characterizer takes the drawn ECRL logic cells (`charz::applies`), and a cell
enters the library's Liberty files together with its Verilog model
(`charz::released`; today the buffer). No code outside the tests names a particular cell
(`tests/infra_names.rs`). The spec's `[[cell]]` list also holds the cells still
to come, and `UNMET.md` counts them.

## The two commands

On a fresh machine each of these commands does its own set-up: it builds the
`rotary` binary with cargo and creates the solver's Python venv in `.venv/`. They
work with an empty `HOME`.

    make          # builds the library: every cell and view, then build/manifest.json
    make test     # runs every test; the last line reads `N passed, M failed`

`make test` builds the binary, the venv and the library (`make all`, with the
test binaries compiling beside it), then runs `cargo test --release` with at
most half the cores as test threads. It prints a
progress line for each test binary, then a table "CPU time per test binary":
the user + sys seconds of each binary with the tools it waits for (ngspice,
magic, netgen, klayout), most expensive first, with the total and the rest of
the cargo run. Each binary runs under `scripts/cpu-runner`, cargo's target
runner, which takes the figure from bash's `times`; a binary with no record
reads `no record` (never a zero), and the summary says the table is
incomplete without counting a failure. It then prints `UNMET.md` (the figures
not yet met), and ends with the sum of every cargo `test result:` line. It
exits non-zero if any test failed or if no test ran. The full cargo output is
kept in `build/test/cargo-test.log`, the CPU records in
`build/test/cpu-per-binary.tsv`. `.ci/run` is what CI runs: it sets the machine up,
runs `make test` within the 60-minute limit (`CI_LIMIT_MIN=<n>` may set a
shorter one, never a longer one), and ends with the same line. It also prints
the CPU time (user + sys) of `make test` and its budget, spec `[ci]`
time_limit_min x plan_cores x 0.8 = 96 CPU-minutes (CI must end within the
limit on a 2-core machine); `rotary ci cpu-budget` judges it like a test,
counted in the last line, and over the budget `UNMET.md` must list
`ci-cpu-time` with the measured figure. When the time limit stops `make test`,
the CPU time of the tools it still ran is never counted, so the budget is not
judged: that is a failure of its own.

Under `CI=true` (which `.ci/run` sets) a test that needs `../shared`, a Liberty
file or a report fails when it is missing; outside CI a missing `../shared` is
a printed `SKIP:` line.

### What they need

- The machine image's EDA tools on `PATH`: `magic`, `netgen` (the LVS tool),
  `klayout`, `ngspice`, `openroad`, `sta` (OpenSTA), `iverilog`, `yosys`. They
  live in `/usr/local/bin` on this image. Debian's packages of the same names are
  other programs or older versions, so `.ci/run` checks for these tools and stops
  with a message if one is missing. It does not install them.
- `$PDK_ROOT` holding `sky130A` (default `/opt/pdk`). Only that kit is known:
  any other kit name gives an error containing `nokit`.
- Rust (cargo). Here cargo is a rustup proxy; with an empty `HOME` the Makefile
  and `.ci/run` point `RUSTUP_HOME` at `/root/.rustup`. Debian's cargo/rustc
  (1.85) also builds the crate, and `.ci/run` falls back to it when rustup does
  not work.
- Python 3 with `venv`, and access to PyPI. `make venv` installs
  `solver/requirements.txt` (z3-solver, ortools and their dependencies, all
  pinned; about 360 MB). `.ci/run` installs `python3-venv`, `make` or `gcc`
  from Debian if the image lacks them.

## Where the outputs go

| what | where | committed |
|------|-------|-----------|
| index of everything built (cells, views, test structures), paths relative to the root | `build/manifest.json` | no |
| GDS and Magic layouts | `build/gds/<cell>.gds`, `build/mag/` | no |
| extracted netlists (LVS; with parasitics per RC corner) | `build/lvs/`, `build/pex/<corner>/<cell>.spice` | no |
| LEF abstract with the slice's SITE | `lef/` | yes |
| Liberty at each corner and temperature | `liberty/rotary_slice_sky130__<corner>_<temp>.lib` | yes |
| Verilog models | `verilog/<cell>.v` | yes |
| measured figures (JSON for tools, the manifest's `report`; Markdown for people) | `reports/<cell>.json`, `reports/<cell>.md` | yes |
| hand-written schematics (never derived from layout) | `schematics/<cell>.spice` | yes |
| runs of the tools (one folder per worker) | `build/runs/<step>/<name>/` | no |

GDS, extraction output, waveforms, logs and routed results are never committed.

## User targets

    make help                                       # every target, with what it does
    make cell [CELL=<cell>] PITCH=<tracks>          # draw one cell (or every drawn cell) alone at a pitch (in 0.34 um tracks)
    make pex [CELL=<cell>] CORNER=<tt|ss|ff|sf|fs>  # extraction with parasitics: build/pex/<corner>/<cell>.spice
    make signoff [CELL=<cell>]                      # DRC, LVS, PEX, LEF and XOR of a cell and its test structures
    make liberty [CELL=<cell>]                      # characterize at tt and ss, -40/27/125 C: liberty/*.lib
    make verilog-numbers [CELL=<cell>]              # the Verilog models' specparams from the tt 027C Liberty file
    make sim [CELL=<cell>]                          # the chain bench at every CI point
    make report [CELL=<cell>]                       # reports/<cell>.json and .md
    make energy [CELL=<cell>]                       # the energy bench alone (docs/energy.md), printed
    make drc GDS=<file.gds> TOP=<cell>              # Magic (full style) and KLayout DRC of any GDS
    make lvs GDS=<file.gds> TOP=<cell> SCH=<file.spice>   # netgen LVS of Magic's extraction against a schematic

`CELL` is optional on every target that acts on a cell (also `pex-ci`,
`liberty-extra`, `parasitics`, `sim-corners`): without it the target acts on
every cell it applies to, and the `rotary` commands behind them take `--cell`
the same way. A name that is not a drawn cell is refused, listing the drawn
cells, before anything is written. The tap (`rs_tap_1`) is a cell without
logic: `make cell` draws it at the pitch; `make signoff` gives it its own DRC in
both tools, LVS against its schematic, extraction at tt and ss, the LEF checks
and the XOR (it has no `_taps` or `_array` structures and no canary);
`make liberty` and `make verilog-numbers` refuse it and say that its Liberty
entry (area and pg_pins) is written with every Liberty file; `make sim`,
`make report` and `make parasitics` refuse it too (it has no logic and no
signal nets; its area is its LEF SIZE), and leave it out, saying so, when no
`CELL` is given. A logic cell that
is not released (no Verilog model yet: AND2, OR2, XOR2, the adder) is refused
by the Liberty targets with that reason; `rotary lib characterize --cell <cell>
--out <file>` characterizes it into a file of its own. With `CELL` set, `make
liberty` writes that cell's entries and keeps the other cells' in each file.
Each cell runs in run folders that name it, and a cell that fails leaves every
other cell's results in place.

If the pitch given to `make cell` is too tight, the command exits non-zero and
prints a line containing `unsat` that names the binding constraints. When the
solver gives no verdict (it says unknown, or prints nothing that reads as an
answer), the command exits non-zero with an error that says `undecided:`: the
pitch is neither placed nor proven too tight, and the error's own words never
name the too-tight verdict (nor does it quote the solver's text). `make drc`
and `make lvs` read the GDS they are given; absolute paths outside the repository
are fine. `TOP` picks one cell of a GDS that holds several. Both exit non-zero
on a miss, and a file that is not GDS, or a schematic without the cell, is an
error that says so and names the file. `make lvs` also fails when the layout's
extracted `.subckt` line lists the ports in another order than the schematic's,
or, for a cell of the spec, than its `ports` (docs/slice.md, Port order).

`make drc` of a lone cell (e.g. `GDS=build/gds/rs_ecrl_buf_1.gds
TOP=rs_ecrl_buf_1`) fails by design on Magic's tap rules nwell.4, LU.2 and LU.3:
a cell has no taps of its own, and these errors show that Magic's full DRC style
ran. The cell between taps, `rs_ecrl_buf_1_taps`, is the one that must be clean.
KLayout runs the kit's deck with the flags of spec `[kit].klayout_drc_flags`
(every rule section on; the arguments are kept in the run folder as
`klayout_drc.args`), and a run counts only when it proves that it ran: the log
shows the line of each section those flags turn on, and the report is whole,
is about the cell asked for, and declares at least 50 rules, among them a rule
of each of those sections. Anything less is an error, never a clean result.
The tests that check many drawings (the pitch sweep, the test structures, the
planted DRC faults) run the deck once on all of them (`klayout::drc_batch`):
each drawing is copied, with its sub-cells, into one layout 50 um from the
next (`klayout::merge_batch`; the deck's largest distance is 6.3 um,
dnwell.2), and each item of the report is counted against the drawing whose
cell holds it; an item in no single drawing is an error. Starting KLayout and
its deck costs about 7 s of CPU whatever the layout's size (3.9 s for KLayout
alone), so 38 drawings cost about 8 s instead of about 280 (measured
2026-12-20 with `/usr/bin/time klayout -b -r <the kit's deck> ...` on one
drawing of the sweep at 41b192d, 7.4 s, and on the sweep's 38 drawings
merged, 8.1 s). The pitch sweep
also runs Magic once on the same layout (`magic::drc_merged`: each drawing's
copy loaded and checked as a lone cell is; Magic takes 0.8 s to start).
`tests/signoff_pitches.rs` compares each batch's counts with a run on each
drawing alone.

## Daily simulation

    target/release/rotary sim chain --cell rs_ecrl_xor2_1 --corner tt --temp 27   # one cell at one point

runs the chain of four copies of the cell on its extracted netlist with
parasitics (`build/pex/tt/<cell>.spice`, drawn and extracted first when missing
or older than the GDS): stage k+1 takes stage k's first output pair, every other
input has a source of its own, and every stage sees every ordered pair of input
vectors (docs/chain.md). Every output pair of every stage is compared cycle by
cycle with the spec's function (and, for a cell with a Verilog model, with the
model), and the swing is judged by spec `[swing]`. It prints the energy per cycle
at FO1 and pc_to_x. The energy at FO4 (spec `[energy]`), beside the kit cell of
the same function and against the power-clock's ramp time, is the energy bench's:
`rotary sim energy` (`make energy`, docs/energy.md), which `make report` runs
too. A point takes from about 10 CPU-seconds (the buffer) to a few minutes
(the full adder). Without `--cell` it runs every drawn logic cell; `make sim`
does every CI point (tt, ss at -40, 27, 125 C; two ngspice runs at a time).
`--netlist <file>` (with `--cell`) simulates another netlist: it must be an
extraction whose header names the corner's style; the hand schematic
(`--netlist schematics/<cell>.spice`) is taken as a stand-in without parasitics
only when named like that.

## The `rotary` command

`make` builds `target/release/rotary`. `rotary --help` lists its groups (`build`,
`signoff`, `sim`, `lib`, `ci`), `rotary <group> --help` their commands and
`rotary <group> <command> --help` their options. Every command takes `--kit
<name>`; only `sky130A` is known, any other name stops with an error containing
`nokit`. An unknown option or sub-command is an error (exit 2) that names the
valid ones, and nothing runs.

The solver script can also be run by itself:

    .venv/bin/python solver/solve.py --backend z3|cpsat MODEL.smt2

It prints one JSON object: `{"status":"sat","backend":..,"model":{..}}` or
`{"status":"unsat","backend":..,"core":[names]}`. The core is minimal: each name
in it is needed for the conflict. For a bad file it exits non-zero, and the
message names the file and says what is wrong. Seeds are fixed and work limits
are counts (z3 rlimit, CP-SAT conflicts), so a run gives the same answer every
time. `rotary` keeps each answer in `build/cache/solve/`, under the exact
question (model text, back end, work limit and the script's text), and reads
it back instead of solving the same model again: a build and every test binary
after it place the full adder once. The answer is checked in Rust either way;
`make clean` empties the cache. The SMT-LIB2 cases it is tested on are in
`tests/cases/smt/`.

## Tests and fixtures

Tests are cargo tests (`tests/<area>_*.rs` and unit tests in the modules). Inputs
the project writes itself are in `tests/cases/`. Files taken from elsewhere are
in `tests/fixtures/`. `tests/fixtures/spec.toml` is a copy of `../shared/spec.toml`,
the values that the project's files and tests must match. A test checks that the
two are identical; without `../shared` beside the clone it fails under `CI=true`
and is a printed skip otherwise. When the shared
spec changes, copy it again and make the project agree.

`UNMET.md` is the one list of what is not met. A test whose figure misses its
limit fails unless the figure's id is listed there, with the measured value of
every missed point as `point=value` (rounded towards worse). The list is a
ratchet (`src/unmet.rs`): a point that measures worse than its listed value
fails, as does a missed point the row does not list and a listed point that is
now met (its entry, or the row, must then go). It also lists, by name, each cell
and macro of the spec not yet built, each fault of spec `[[fault]]` not yet
planted, and each figure of the request not yet measured
(`tests/infra_unmet.rs` checks these against the spec).

CI plants the spec's fixed list of faults in copies of every cell each one
applies to, and each copy must be caught by its check (docs/faults.md). The
planting is test code (`tests/support/`); every planted copy says in its first
comment lines, or in its GDS names and a text label, that it is a deliberate
test bug.

The spec's `[[cell]]` list names the library's logic cells with their pins and
functions; the generator, the schematics, the Verilog models and the Liberty
files are checked against it (`tests/lib_cells.rs`), and UNMET.md counts the
listed cells not yet built. Every Liberty entry type (of the cells the Liberty
files hold) and every reported figure of every drawn logic cell is compared at every
CI point with an independent bench (`src/indep`, its own decks, runner, Liberty
reader, stimulus reader and replica of the chain) within 5 % (`tests/sim_indep.rs`,
with planted copies it must catch); `rotary sim resim [--cell C] --corner tt --temp 27`
runs it at one point (docs/liberty.md, "Cross-check").
The layout figures of each logic cell (its area; each signal rail's wiring
capacitance to ground and in total, and the coupling of each dual-rail pair, from
the tt extraction) are the `layout` section of its report, written by
`make parasitics CELL=<cell>` (also for a cell with no chain report yet) and by
`make report`; `tests/sim_parasitics.rs` finds them again by simulation on the
extraction's capacitors alone (`src/indep/layout.rs`), with planted copies.

## Packages

Every package named in the request is served by the registries here and is used
as named: gds21 and lef21 (pinned `=3.0.0-pre.2`, with `Cargo.lock` committed),
z3-solver and ortools (pinned in `solver/requirements.txt`). The command line
parses its arguments with clap (pinned in `Cargo.toml`).
