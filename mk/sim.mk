# Simulation benches (src/bench, docs/chain.md): the 4-stage chain of each
# logic cell on its extracted netlist, every output pair against the spec's
# function (and the Verilog model where the cell has one), the swing (spec
# [swing]: levels at the crest, tracking to the end of hold), the energy at
# FO1 and FO4 and the reports.
# Each takes CELL=<c>; without it, every drawn logic cell (the tap has no logic).
#   make sim [CELL=<c>]     the chain at every CI point (tt, ss x -40, 27, 125 C), 2 ngspice at a time
#   make report [CELL=<c>]  reports/<c>.json and reports/<c>.md: the chain's figures (with the
#                 comparison load, FO4, at tt 27 C) and the layout's
#   make parasitics [CELL=<c>]  the layout figures alone into reports/<c>.json and .md (the chain's
#                 kept): area (GDS prBoundary), wiring C to ground and total of each signal rail,
#                 coupling of each dual-rail pair, from build/pex/tt/<c>.spice; for a cell with no
#                 chain report too. Checked by tests/sim_parasitics.rs (src/indep/layout.rs).
#   make sim-corners [CELL=<c>]  the chain at the other process corners (spec make_target: ff, sf, fs)
# They extract build/pex/<corner>/<c>.spice first when it is missing or
# older than the cell's GDS (and draw the GDS when it is missing).
# One point (the daily check: 10 CPU-s for the buffer, a few minutes for the adder):
#   target/release/rotary sim chain --cell <c> --corner tt --temp 27 [--netlist <file.spice>] [--fo4]

.PHONY: sim report parasitics sim-corners

sim: rust venv
	$(ROTARY) sim chain $(CELL_ARG)

report: rust venv
	$(ROTARY) sim report $(CELL_ARG)

parasitics: rust venv
	$(ROTARY) sim parasitics $(CELL_ARG)

sim-corners: rust venv
	$(ROTARY) sim chain $(CELL_ARG) --corners ff,sf,fs

# The energy table of docs/energy.md and its plot docs/energy_ramp.svg, from
# every drawn logic cell's committed report (no simulation; checked by
# tests/sim_energy_docs.rs). Run it after `make report` and commit the reports first:
# the page names the commit that last changed them.
.PHONY: energy-docs
energy-docs: rust
	$(ROTARY) sim energy-docs
