# Magic DRC in full style on one GDS cell. The verdict is `drc listall why`:
# the counters (`drc count`, `drc list count`) disagree with each other.
@READ@
drc style drc(full)
drc check
drc catchup
set f [open drc_listall.txt w]
foreach {why boxes} [drc listall why] {
    puts $f "[llength $boxes]\t$why"
}
close $f
rotary_status "DONE drc"
quit -noprompt
