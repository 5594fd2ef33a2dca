# Magic extraction for LVS: devices and connectivity, no parasitics.
@READ@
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
@HIERARCHY@
ext2spice subcircuit top on
ext2spice -o {@OUT@}
rotary_status "DONE extract_lvs"
quit -noprompt
