# Make each named pin a port from the label of that name on the top cell. A
# GDS text that lies on a pin shape of its layer is a port already, numbered by
# Magic as it read the GDS; it keeps that number. A text on a text layer
# (68/5, 64/5, 64/59) without a pin shape reads as a plain label: it is made a
# port numbered after every port there is, in the order given (the wrapper
# gives the order of the texts in the GDS). The .subckt line lists the ports
# by number, so its order is the layout's own. A name with no label stays
# missing, so LVS then reports the pin as missing.
set rotary_ports {@PORTS@}
set f [open ports.txt w]
foreach name $rotary_ports {
    select top cell
    if {[catch {port $name index} have] == 0 && $have ne "" && $have >= 0} {
        puts $f "HAVE $name $have"
        continue
    }
    # `port first` is -1 when the cell has no port yet.
    if {[port first] < 0} {
        set rotary_index 0
    } else {
        set rotary_index [expr {[port last] + 1}]
    }
    if {[catch {port $name make $rotary_index} msg]} {
        puts $f "NOLABEL $name $msg"
    } elseif {[catch {port $name index} have] || $have eq "" || $have < 0} {
        puts $f "NOLABEL $name"
    } else {
        puts $f "MADE $name $have"
    }
}
close $f
