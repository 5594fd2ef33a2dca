# Magic DRC in full style on each drawing of a batch: the merged layout of
# flow/klayout/drc_batch.py holds drawing k as cell rotary_batch_<k>. Magic
# starts and reads the layout once; each drawing is loaded and checked as
# drc.tcl checks a lone cell (the box on the whole cell), and its
# `drc listall why` goes to drc_listall_<k>.txt.
@READ@
drc style drc(full)
foreach k {@DRAWINGS@} {
    set cell rotary_batch_$k
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        rotary_fail "no cell $cell in the batch's GDS"
    }
    load $cell
    select top cell
    drc check
    drc catchup
    set f [open drc_listall_$k.txt w]
    foreach {why boxes} [drc listall why] {
        puts $f "[llength $boxes]\t$why"
    }
    close $f
}
rotary_status "DONE drc"
quit -noprompt
