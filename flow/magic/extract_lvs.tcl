# Magic extraction for LVS: devices and connectivity, no parasitics.
@READ@
@PORTS@
extract all
ext2spice lvs
@HIERARCHY@
ext2spice subcircuit top on
ext2spice -o {@OUT@}
rotary_status "DONE extract_lvs"
quit -noprompt
