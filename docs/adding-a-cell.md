# Adding a logic cell

A cell is described once: its `[[cell]]` entry in the spec and its hand
schematic. Every stage reads it from there (`src/library.rs` says which cells
are drawn; no code outside the tests and the test structures names a cell,
and `tests/infra_names.rs` checks that). For an ECRL logic cell with an
`nfet_01v8` tree, the kind the one-strip template draws today, adding it takes
no code.

## 1. The spec entry

The spec is `../shared/spec.toml`, copied into `tests/fixtures/spec.toml`; a new
cell comes with a new version of it. The entry names the cell, its style, its
inputs, its outputs with their functions over the true rails (`&`, `|`, `^`,
`!`), and its `.subckt` port order:

    [[cell]]
    name = "rs_ecrl_nand2_1"
    style = "ecrl"
    inputs = ["A", "B"]
    outputs = { Y = "!(A & B)" }
    ports = ["A", "A_N", "B", "B_N", "Y", "Y_N", "PC", "VPB", "VGND"]

Every input and output `P` has its complement `P_N`. An ECRL cell's ports are
each input pair, each output pair, then `PC`, `VPB`, `VGND`; `Spec::validate`
refuses any other order, an unknown kind, and a function that reads a name that
is not an input.

## 2. The hand schematic

`schematics/<cell>.spice` holds `.subckt <cell>` with the spec's ports in the
spec's order, written by hand from the circuit (never derived from a layout):
the cross-coupled `sky130_fd_pr__pfet_01v8` pair on `PC` with its bulk on `VPB`,
and the DCVSL pull-down trees in `sky130_fd_pr__nfet_01v8` to `VGND`, one tree
per output rail. Follow the devices and sizes of the cells already there
(`rs_ecrl_and2_1.spice` for a two-input gate). LVS compares the `.subckt`
line with the layout's extracted one and with the spec's `ports`, by position
(docs/slice.md, Port order). `tests/sim_schematics.rs`
simulates every schematic at every input vector and checks its function and
swing before anything is drawn:

    cargo test --release --test sim_schematics

## 3. The chain's stimulus

    target/release/rotary sim plan --cell <cell>

writes `tests/cases/sim/<cell>_chain.txt`, the input vectors of each stage of
the chain bench (`src/bench/stimulus.rs`, docs/chain.md). Commit it; a test
designs it again and compares.

## 4. Build, sign off, simulate

    make cells                     # the cell is drawn (the solver places it at the library pitch; the VGND mesh fills its band)
    make signoff CELL=<cell>       # DRC in both tools, LVS, extraction, LEF, XOR
    make sim CELL=<cell>           # the chain on its extraction at the six CI points
    make report CELL=<cell>        # reports/<cell>.json and .md
    make lef                       # the committed LEF, regenerated

A pitch the cell does not fit is an `unsat` that names the binding constraints;
the library pitch is never widened for a cell (docs/slice.md). A solver run
that gives no verdict is `undecided`, a failure of its own, never taken for
`unsat`.

## 5. Commit

The spec copy, the schematic, the stimulus, the LEF and the report. CI then runs
every gate on the new cell: the placement and its check, both DRC tools, LVS, the
chain at the six points, the report against a new run and the independent bench.

## When code is needed

Only where the cell is new in kind:

- a style or kind with no drawing (`library::drawing`): PAL and CEPAL cells, the
  peak detector, the shaper, and the `nfet_01v8_lvt` trees (their implant is not
  drawn yet);
- a pin window the template has no place for (`cells::window_pair`: inputs take
  window pairs 0, 1, 2 in the spec's order, an output pair 0, a carry out pair 2);
- Liberty and Verilog views: the characterizer handles every drawn ECRL logic
  cell (`charz::applies`; `rotary lib characterize --cell <cell> --out <file>`),
  but a cell enters the library's Liberty files only with its Verilog model,
  `verilog/<cell>.v` (`charz::released`), which is written by hand today: there
  is no generator of models for cells of several inputs yet.
