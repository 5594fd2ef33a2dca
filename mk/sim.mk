# Simulation benches (src/bench): the 4-cell chain on the extracted netlist
# against the Verilog model, the swing (spec [swing]: levels at the crest,
# tracking to the end of hold), the energy and the reports.
#   make sim      the chain at every CI point (tt, ss x -40, 27, 125 C), 2 ngspice at a time
#   make report   reports/$(CELL).json and reports/$(CELL).md
#   make sim-corners   the chain at the other process corners (spec make_target: ff, sf, fs)
# Both extract build/pex/<corner>/$(CELL).spice first when it is missing or
# older than the cell's GDS (and draw the GDS when it is missing).
# One point (the daily check, about 20 s):
#   target/release/rotary sim chain --corner tt --temp 27 [--netlist <file.spice>]

.PHONY: sim report sim-corners

sim: rust venv
	$(ROTARY) sim chain --cell $(CELL)

report: rust venv
	$(ROTARY) sim report --cell $(CELL)

sim-corners: rust venv
	$(ROTARY) sim chain --cell $(CELL) --corners ff,sf,fs
