# Sign-off on any GDS a user hands in, and the library's own LEF/XOR/PEX checks.
#   make drc GDS=<file.gds> TOP=<cell>                 Magic full DRC + KLayout DRC (kit deck)
#   make lvs GDS=<file.gds> TOP=<cell> SCH=<spice>     Magic extraction + netgen LVS
#   make pex [CELL=<cell>] CORNER=<tt|ss|ff|sf|fs>     build/pex/<corner>/<cell>.spice (every drawn cell without CELL)
#   make signoff-lef                                   committed LEF = regenerated; pins on shapes; OpenROAD reads it
#   make signoff-xor                                   no cell of build/gds equals a sky130_fd_sc_hd cell
#   make signoff [CELL=<cell>]                         all of them on CELL and its _taps/_array structures (every
#                                                      drawn cell without CELL; the tap: its own DRC, LVS, PEX,
#                                                      LEF and XOR, as it has no logic and no test structures)
# Each prints PASS/FAIL and exits non-zero on any miss or bad input.
# make drc of a lone cell fails by design on Magic's tap rules nwell.4, LU.2, LU.3
# (a cell has no taps; they show that the full style ran): check <cell>_taps.
CORNER ?= tt

.PHONY: drc lvs pex signoff-lef signoff-xor signoff-usage

signoff-usage:
	@echo "usage: make drc GDS=<file.gds> TOP=<cell>"
	@echo "       make lvs GDS=<file.gds> TOP=<cell> SCH=<schematic.spice>"
	@echo "       make pex [CELL=<cell>] CORNER=<tt|ss|ff|sf|fs>"

drc: $(ROTARY)
	@if [ -z "$(GDS)" ] || [ -z "$(TOP)" ]; then $(MAKE) --no-print-directory signoff-usage; exit 2; fi
	$(ROTARY) signoff drc --gds "$(GDS)" --top "$(TOP)"

lvs: $(ROTARY)
	@if [ -z "$(GDS)" ] || [ -z "$(TOP)" ] || [ -z "$(SCH)" ]; then $(MAKE) --no-print-directory signoff-usage; exit 2; fi
	$(ROTARY) signoff lvs --gds "$(GDS)" --top "$(TOP)" --sch "$(SCH)"

pex: $(ROTARY)
	$(ROTARY) signoff pex $(CELL_ARG) --corner "$(CORNER)" $(if $(GDS),--gds "$(GDS)",)

signoff-lef: $(ROTARY)
	$(ROTARY) signoff lef

signoff-xor: $(ROTARY)
	@gds="$$(ls $(ROOT)/build/gds/*.gds 2>/dev/null | paste -sd, -)"; \
	if [ -z "$$gds" ]; then echo "signoff-xor: no GDS in build/gds (run make cells first)"; exit 1; fi; \
	$(ROTARY) signoff xor --gds "$$gds"

# Every sign-off check on CELL (every drawn cell without it) and its test structures (after make cells).
.PHONY: signoff
signoff: $(ROTARY)
	$(ROTARY) signoff cell $(CELL_ARG)
