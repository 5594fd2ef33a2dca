# Liberty: characterization from our own ngspice runs (src/charz), see docs/liberty.md.
#   make liberty [CELL=<c>]         tt and ss at -40, 27, 125 C -> liberty/*.lib (committed)
#   make liberty-extra [CELL=<c>]   ff, sf, fs at the same temperatures -> build/liberty/ (not committed)
#   make lib-test                   the Liberty, Verilog-model, SDC and OpenSTA tests
#   make verilog-numbers [CELL=<c>] the Verilog models' specparams from the tt 027C Liberty file
# Without CELL: every drawn cell the characterizer applies to (one input pair and
# one output pair); with CELL, that cell's entries are written and the others' kept.
# A drawn cell it does not apply to is refused with the reason. The tap has no
# timing: its entry (area, pg_pins) is written with every Liberty file.
# The netlist of a cell at a corner is the extraction build/pex/<corner>/<cell>.spice
# (drawn and extracted first when missing or older than the GDS);
# LIB_NETLIST=<file or dir> overrides it (a file: the same netlist for every corner).
LIB_NETLIST ?=
LIB_NETLIST_ARG := $(if $(LIB_NETLIST),--netlist-dir $(abspath $(LIB_NETLIST)),)

.PHONY: liberty liberty-extra lib-test verilog-numbers
liberty: rust venv
	$(ROTARY) lib all $(CELL_ARG) --corners tt,ss $(LIB_NETLIST_ARG)

liberty-extra: rust venv
	$(ROTARY) lib all $(CELL_ARG) --corners ff,sf,fs --out-dir $(ROOT)/build/liberty $(LIB_NETLIST_ARG)

verilog-numbers: rust
	$(ROTARY) lib verilog $(CELL_ARG)

# the Liberty, Verilog-model, SDC and OpenSTA tests
lib-test:
	cargo test --release --locked --test lib_liberty --test lib_spec --test lib_verilog --test lib_sta
