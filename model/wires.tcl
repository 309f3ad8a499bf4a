# usage: tclsh model/wires.tcl < LISTING
#
# Reads a listing of model/segments.py and prints, for each wire in its
# order, the centre line that the lumped model takes (stretched into its
# pads), and then the partial-inductance matrix of the wires in H, a row a
# line.

source [file join [file dirname [file normalize [info script]]] annotate.tcl]

namespace eval wires {}

proc wires::main {text} {
    set geometry [annotate::parse_geometry $text]
    set nodes [dict get $geometry nodes]
    set all {}
    set lines {}
    dict for {id wire} [dict get $geometry wires] {
        lassign [annotate::centre_line $wire $nodes] points
        lappend lines "wire $id points [list $points]"
        lappend all [annotate::pieces $points [dict get $wire layer] [dict get $wire width]]
    }
    foreach row [inductance::segment_matrix $all] {
        lappend lines "row $row"
    }
    return [join $lines \n]
}

if {[catch {puts [wires::main [read stdin]]} message]} {
    puts stderr "wires: $message"
    exit 1
}
