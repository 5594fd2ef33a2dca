# Planted faults

CI plants the fixed list of spec `[[fault]]` in copies of every cell that a
fault applies to, and each copy must be caught by the check the list names. A
planted fault is a patch that a test applies to a copy, never a switch of the
product: the code that plants lives in `tests/support/` (`faults.rs` for the
layout, `plant.rs` for Liberty files, reports and parasitics), and no `rotary`
command or make target can plant anything (`rotary build damage` and `make
damage` are gone; tests/infra_cli.rs checks that both are refused).

## A planted copy says what it is

- Text views (SPICE, LEF, Liberty, Verilog, stimulus files) open with three
  comment lines in the view's own syntax: "DELIBERATE TEST BUG: a copy with a
  fault planted on purpose; not a file of the library.", the fault, and the
  test that planted it (`tests/support/bug.rs`). Their file names start with
  `test_bug_`.
- GDS: the file is `test_bug_<kind>_<structure>.gds`, the library is
  `test_bug_<kind>`, the damaged cell and the structure's top are renamed
  `test_bug_<kind>_<name>` (every reference follows), and each renamed cell
  holds the text `DELIBERATE_TEST_BUG` on the kit's text layer (text.drawing,
  83/44), which neither DRC deck nor Magic's extraction reads.
- The control: for every drawn cell, a copy with these marks and no fault
  (kind `marked`). tests/signoff_damage.rs passes it through both DRC tools
  and LVS (the `_taps` structure and the lone cell); tests/sim_damage.rs
  extracts it and finds the library cell's own extraction card for card (only
  the top cell's name differs), so the chain that tests/sim_chain.rs passes on
  the library cell is the run every simulated catch is measured against.

## The list, where it is planted and what catches it

| spec fault | planted | cells | caught by | test |
|---|---|---|---|---|
| `spacing_cut` | a met1 shape grown to 5 nm under m1.2; a poly shape grown to 5 nm under poly.2 (kept off diffusion and contacts) | every logic cell's `_taps` (both kinds), the tap alone (met1) | Magic and KLayout, each reporting that rule and no other | signoff_damage |
| `contact_removed` | the only licon of a pFET gate pad; in the tap, the n-tap's only licon | every logic cell (`_taps` and lone), the tap | LVS | signoff_damage |
| `inputs_swapped` | A and A_N exchanged at the cell (every logic cell); a series stack's two gates exchanged, the cell redrawn from that schematic (clean in both DRCs); a series stack's inner node cut | every logic cell; the cells with a series stack (AND2, OR2, the adder) | LVS | signoff_damage |
| `device_wl_past_tolerance` | the first device's W, then its L, changed in a copy of the hand schematic by +-[lvs].wl_damage_past_rel (1.5 %, must fail as a property error: a unique match otherwise, one property line naming the planted value) and by +-wl_damage_inside_rel (0.5 %, must pass) | every logic cell (the tap has no device) | LVS alone | signoff_lvs_faults |
| `subckt_ports_swapped` | the first two ports exchanged in the .subckt line of a copy of the hand schematic (the tap: VPB and VGND); and, on the buffer, its first two port texts exchanged in a GDS copy | every drawn cell, the tap too | LVS alone, on the port order (the same report with the schematic's order put back passes) | signoff_lvs_faults |
| `lef_pin_moved` | each macro's first pin moved east, north, west and south: to the edge of the GDS shape that holds it (must pass) and 5 nm past it (must fail, naming the macro and pin) | every macro of the LEF, the tap too | the LEF pin check | signoff_cells |
| `liberty_delay_halved` | one cell_rise value of each output's rising_edge arc halved, at every CI point; every table x2 and /2 | every characterized cell | the committed-Liberty check; the independent bench | lib_liberty; sim_indep |
| `pullup_gate_link_cut` | the link from an output to the gate of the opposite pFET cut | every logic cell | simulation of the extraction (function or swing); LVS | sim_damage; signoff_damage |
| `xor_rails_exchanged` | A and A_N exchanged at the cell | XOR2 and the adder (the cells whose function holds an XOR) | simulation of the extraction (function); LVS | sim_damage; signoff_damage |
| `peakdet_diode_removed` | not planted: the peak detector is not built (UNMET.md) | | | |
| `liberty_125c_from_n40c` | each delay table of a 125 C file replaced by the -40 C one, at each CI corner | every characterized cell | the independent bench; the committed-Liberty check | sim_indep; lib_liberty |

`tests/support/mod.rs` (`PLANTED`) names the tests that plant each fault, and
tests/infra_unmet.rs fails when a fault of the spec is neither planted by a
test that names it nor listed in UNMET.md.

LVS compares the order of the ports, not only their names: the layout's
extracted .subckt line, the schematic's and the cell's `ports` in the spec
must be the same sequence (SPICE instantiates by position). The generator
writes each cell's labels in that order, and the extraction takes the order
from the layout (docs/slice.md, "Port order").

Not marked in full: tests/signoff_standin.rs's one-byte change to a stand-in
fixture LEF (not a file of the library) is marked in its name only, since
its check compares bytes and a header would itself be the difference it
finds; tests/infra_netlists.rs's copies of the buffer's schematic under
made-up extraction headers (copy.spice, hrhc.spice, nominal.spice in that
test's run folder) carry no mark: they are inputs of the netlist-style check,
which must accept some of them, rather than copies with a fault.

## Cost

Measured at 94ec879 with `/usr/bin/time -v cargo test --release --test <t> --
--test-threads=2` on 4 cores of this machine (user + system CPU of the test
and the tools it runs): signoff_damage 109 s (14 tests, Magic, KLayout and netgen two at a
time), sim_damage 105 s (8 tests: 5 extractions of the controls, 7 of the
faults, 7 chains at tt 27 C).
