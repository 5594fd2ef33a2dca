# Drawing the library (src/cells) and writing its views.
#   make cells                      every cell and test structure: build/gds, build/mag,
#                                   build/lef, build/manifest.json
#   make cell CELL=<c> PITCH=<n>    one cell at a pitch of n tracks; a pitch that is too
#                                   tight exits non-zero with `unsat` and the binding constraints
#   make lef                        regenerate the committed LEF, lef/rotary_slice_sky130.lef
#   make damage                     planted faults in build/damage/<kind>/
#   make pex-ci                     extracted netlists of every cell at the CI corners
BACKEND ?= z3

.PHONY: cells cell lef damage pex-ci
cells: rust venv
	$(ROTARY) build cells --backend $(BACKEND) $(if $(PITCH),--pitch $(PITCH),)

cell: rust venv
	$(ROTARY) build cell --cell $(CELL) --backend $(BACKEND) $(if $(PITCH),--pitch $(PITCH),)

lef: rust venv
	$(ROTARY) build lef --out $(ROOT)/lef/rotary_slice_sky130.lef

damage: rust venv
	$(ROTARY) build damage --backend $(BACKEND)

pex-ci: cells
	@for c in tt ss; do $(MAKE) --no-print-directory pex CELL=$(CELL) CORNER=$$c || exit 1; done

all: cells pex-ci
