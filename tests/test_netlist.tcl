source [file join [file dirname [info script]] lib.tcl]
package require tilco

set script [file join $root scripts netlist.tcl]
set out [file join /tmp tilco_netlist_[pid]]
file delete -force $out

proc netlist {cell} {
    set file [open [file join $::out lvs $cell.spice]]
    set text [read $file]
    close $file
    return $text
}

proc line {cell pattern} {
    lindex [regexp -line -inline $pattern [netlist $cell]] 0
}

proc devices {cell} {
    llength [regexp -all -inline -line {^X\S+ .* sky130_fd_pr__nfet_01v8 } [netlist $cell]]
}

# device widths, taking W from the instance line where a device has W=W
proc widths {cell} {
    set text [netlist $cell]
    regexp -line {^x1 .* W=(\S+)} $text -> width
    set found {}
    foreach {match value} [regexp -all -inline -line {^X\S+ .* sky130_fd_pr__nfet_01v8 .*W=(\S+)} $text] {
        lappend found [expr {$value eq "W" ? $width : $value}]
    }
    return $found
}

# one ac pair, one dc pair, one mode switch and one bias network
case netlist_runs {
    exec env TILCO_BUILD=$out tclsh $script tilco_xpair_vco tilco_xpair_small tilco_modesw_sxy tilco_biasnet_gate
} "netlist: wrote tilco_xpair_vco*netlist: wrote tilco_modesw_sxy*netlist: wrote tilco_biasnet_gate"

case xpair_ac_ports {line tilco_xpair_vco {^\.subckt .*}} ".subckt tilco_xpair_vco d_p d_n s b g_p g_n"
case xpair_ac_devices {devices tilco_xpair_vco} 2
case xpair_ac_widths {widths tilco_xpair_vco} "32 32"

case xpair_dc_ports {line tilco_xpair_small {^\.subckt .*}} ".subckt tilco_xpair_small d_p d_n s b"
case xpair_dc_gates {line tilco_xpair_small {^x1 .*}} "x1 d_p d_n s b d_p d_n tilco_xpair W=8 L=0.15"
case xpair_dc_devices {devices tilco_xpair_small} 2
case xpair_dc_widths {widths tilco_xpair_small} "8 8"

set width [dict get [tilco::resolve modesw sxy] w]
case modesw_ports {line tilco_modesw_sxy {^\.subckt .*}} ".subckt tilco_modesw_sxy d_p s_p d_n s_n g b"
case modesw_devices {devices tilco_modesw_sxy} 2
case modesw_widths {widths tilco_modesw_sxy} "$width $width"

# each string is one device of the whole length
set length [dict get [tilco::resolve biasnet gate] length]
case biasnet_ports {line tilco_biasnet_gate {^\.subckt .*}} ".subckt tilco_biasnet_gate c p n b"
case biasnet_sizes {line tilco_biasnet_gate {^x1 .*}} "x1 c p n b tilco_biasnet W=0.69 L=$length"
case biasnet_devices {
    llength [regexp -all -inline -line {^X\S+ \S+ c b sky130_fd_pr__res_high_po W=W L=L } [netlist tilco_biasnet_gate]]
} 2

# unknown cell
case unknown_cell_exit {
    catch {exec env TILCO_BUILD=$out tclsh $script tilco_xpair_none} message options
    set code [dict get $options -errorcode]
    list [lindex $code 0] [lindex $code 2]
} "CHILDSTATUS 1"
rejects unknown_cell_message {
    exec env TILCO_BUILD=$out tclsh $script tilco_xpair_none
} "netlist: no cell named tilco_xpair_none*"

file delete -force $out
