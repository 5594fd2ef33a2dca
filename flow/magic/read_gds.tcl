# Shared opening of every Magic run of rotary-slice: read one cell of a GDS.
# Magic exits 0 when `gds read` fails and makes an empty cell for a name it
# does not know, so each failure is written to rotary_status.txt as a line
# "ERROR ..." that the Rust wrapper reads; a run that never writes "DONE" failed.
proc rotary_status {text} {
    set f [open rotary_status.txt w]
    puts $f $text
    close $f
}
proc rotary_fail {msg} {
    rotary_status "ERROR $msg"
    puts "ROTARY_ERROR: $msg"
    quit -noprompt
}
if {[catch {gds read {@GDS@}} msg]} {
    rotary_fail "gds read failed: $msg"
}
if {[lsearch -exact [cellname list allcells] {@TOP@}] < 0} {
    rotary_fail "no cell @TOP@ in the GDS (cells: [cellname list allcells])"
}
load {@TOP@}
# A cell with neither paint nor sub-cells is empty (its box reads 0 0 1 1,
# not an empty box, so the box alone cannot tell).
select top cell
set rotary_bbox [box values]
select area
set rotary_what [what -list]
select clear
select top cell
if {[llength [lindex $rotary_what 0]] == 0 && [llength [lindex $rotary_what 2]] == 0} {
    rotary_fail "cell @TOP@ is empty after gds read (no paint, no sub-cells)"
}
puts "ROTARY_BBOX: $rotary_bbox"
puts "ROTARY_CONTENT: $rotary_what"
