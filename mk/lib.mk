# Liberty: characterization from our own ngspice runs (src/charz), see docs/liberty.md.
#   make liberty        tt and ss at -40, 27, 125 C -> liberty/*.lib (committed)
#   make liberty-extra  ff, sf, fs at the same temperatures -> build/liberty/ (not committed)
#   make lib-test       the Liberty, Verilog-model, SDC and OpenSTA tests
#   make verilog-numbers the Verilog model's specparams from the tt 027C Liberty file
# The netlist of a corner is the extraction build/pex/<corner>/$(CELL).spice;
# (drawn and extracted first when missing or older than the GDS);
# LIB_NETLIST=<file or dir> overrides it (a file: the same netlist for every corner).
LIB_NETLIST ?=
LIB_NETLIST_ARG := $(if $(LIB_NETLIST),--netlist-dir $(abspath $(LIB_NETLIST)),)

.PHONY: liberty liberty-extra lib-test verilog-numbers
liberty: rust venv
	$(ROTARY) lib all --corners tt,ss $(LIB_NETLIST_ARG)

liberty-extra: rust venv
	$(ROTARY) lib all --corners ff,sf,fs --out-dir $(ROOT)/build/liberty $(LIB_NETLIST_ARG)

verilog-numbers: rust
	$(ROTARY) lib verilog

# the Liberty, Verilog-model, SDC and OpenSTA tests
lib-test:
	cargo test --release --locked --test lib_liberty --test lib_spec --test lib_verilog --test lib_sta
