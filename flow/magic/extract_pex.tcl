# Magic extraction with parasitic capacitance at one RC corner. The style is
# set before the first extraction: mixing styles in one session gives
# "Resistance class values don't match".
@READ@
@PORTS@
extract style @STYLE@
extract all
ext2spice format ngspice
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o {@OUT@}
rotary_status "DONE extract_pex"
quit -noprompt
