# Simulation benches (src/bench): the 4-cell chain on the extracted netlist
# against the Verilog model, the swing at the end of hold, the energy and the
# reports.
#   make sim      the chain at every CI point (tt, ss x -40, 27, 125 C), 2 ngspice at a time
#   make report   reports/$(CELL).json and reports/$(CELL).md
# Both need the extracted netlists build/pex/<corner>/$(CELL).spice (make pex).

.PHONY: sim report sim-pex

# the extracted netlist of each CI corner, made by the sign-off extraction
sim-pex:
	@for c in tt ss; do \
	  if [ ! -f $(ROOT)/build/pex/$$c/$(CELL).spice ]; then \
	    $(MAKE) --no-print-directory pex CELL=$(CELL) CORNER=$$c || exit 1; \
	  fi; \
	done

sim: $(ROTARY) sim-pex
	$(ROTARY) sim chain --cell $(CELL)

report: $(ROTARY) sim-pex
	$(ROTARY) sim report --cell $(CELL)
