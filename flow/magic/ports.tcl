# Make each named pin a port, in the order given (the schematic's), from the
# label of that name on the top cell. A GDS text on a text layer (68/5, 64/5,
# 64/59) reads as a plain label; only a port becomes a .subckt pin. A name with
# no label stays missing, so LVS then reports the pin as missing.
set rotary_ports {@PORTS@}
set rotary_index 0
set f [open ports.txt w]
foreach name $rotary_ports {
    incr rotary_index
    select top cell
    if {[catch {port $name index} have] == 0 && $have ne "" && $have >= 0} {
        puts $f "HAVE $name $have"
        continue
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
