# Magic extraction for LVS: devices and connectivity, no parasitics.
#
# A cell with sub-cells is flattened first, keeping only its own (top-level)
# labels. In a hierarchical extraction each child keeps its labels, and a
# child's label names its net in the netlist: the lone cell's substrate label
# VGND would join its substrate to VGND by name even with no tap beside it,
# and two children's labels "A" would join two different nets. Flat, with only
# the top's labels, every connection must be made by layout (netgen flattens
# the schematic's sub-cells to compare). A leaf cell is extracted as it is.
@READ@
if {[llength [cellname list children]] > 0} {
    cellname rename {@TOP@} rotary_hier_@TOP@
    flatten -nolabels -dotoplabels {@TOP@}
    load {@TOP@}
    select top cell
    if {[llength [cellname list children]] != 0} {
        rotary_fail "flattening @TOP@ left sub-cells: [cellname list children]"
    }
    puts "ROTARY_FLATTENED"
}
@PORTS@
extract all
# Extraction warnings, printed between markers for the wrapper. The one that
# matters: 'Label "N" attached to more than one unconnected node', where a
# name joins two nets that the layout does not connect (a false LVS pass).
puts "ROTARY_FEEDBACK_BEGIN [feedback count]"
for {set i 1} {$i <= [feedback count]} {incr i} {
    feedback find $i
}
puts "ROTARY_FEEDBACK_END"
ext2spice lvs
ext2spice subcircuit top on
ext2spice -o {@OUT@}
rotary_status "DONE extract_lvs"
quit -noprompt
