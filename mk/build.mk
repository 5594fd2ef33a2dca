# Drawing the library (src/cells) and writing its views.
#   make cells                      every cell and test structure: build/gds, build/mag,
#                                   build/lef, build/manifest.json
#   make cell [CELL=<c>] PITCH=<n>  one drawn cell (every one without CELL, the tap too) alone
#                                   at a pitch of n tracks: build/cell/<c>_p<n>.gds; a pitch that
#                                   is too tight exits non-zero with `unsat` and the binding constraints
#   make lef                        regenerate the committed LEF, lef/rotary_slice_sky130.lef
#   make pex-ci [CELL=<c>]          extracted netlists of every drawn cell (or CELL) at the CI
#                                   corners tt and ss
BACKEND ?= z3

.PHONY: cells cell lef pex-ci
cells: rust venv
	$(ROTARY) build cells --backend $(BACKEND) $(if $(PITCH),--pitch $(PITCH),)

cell: rust venv
	$(ROTARY) build cell $(CELL_ARG) --backend $(BACKEND) $(if $(PITCH),--pitch $(PITCH),)

lef: rust venv
	$(ROTARY) build lef --out $(ROOT)/lef/rotary_slice_sky130.lef

pex-ci: cells
	$(ROTARY) signoff pex $(CELL_ARG) --corner tt
	$(ROTARY) signoff pex $(CELL_ARG) --corner ss

all: cells pex-ci
