# usage: tclsh benches/var.tcl CELL, from signoff

source [file join [file dirname [file normalize [info script]]] bench.tcl]

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require tilco

# Both gates sit at the set's vg with the wells at each vtune, and the pair is
# driven differentially at the middle band, so each figure is the series
# capacitance of the two halves that the tank sees.
namespace eval var {
    variable frequency 2.6e9
    variable points {0v 0 0v9 0.9 1v8 1.8}
    variable ports {p n vtune b}
}

proc var::params {cell} {
    if {![regexp {^tilco_varactor_(\w+)$} $cell -> set]} {
        error "var: $cell is not a tilco_varactor cell"
    }
    return [tilco::resolve varactor $set]
}

proc var::deck {cell vg header netlist} {
    variable frequency
    variable points
    variable ports
    set order [bench::subckt_ports var [bench::read_text var $netlist netlist] $cell]
    if {[lsort $order] ne [lsort $ports]} {
        error "var: the .subckt $cell has ports $order, not $ports"
    }
    if {![file isfile $header]} {
        error "var: the header $header does not exist"
    }

    set lines [list "* differential capacitance of $cell in [file tail $netlist]" ".include \"$header\"" \
        ".include \"$netlist\"" "x1 $order $cell" \
        "vp p 0 dc $vg ac 0.5" "vn n 0 dc $vg ac 0.5 180" "vvtune vtune 0 dc 0" "vb b 0 0"]
    lappend lines .control "set num_threads=1" "set numdgt=10"
    foreach {name vtune} $points {
        lappend lines "alter vvtune dc = $vtune" "ac lin 1 $frequency $frequency" \
            "let id = (i(vn) - i(vp)) / 2" \
            "let c_${name}_ff = imag(id) / (2 * pi * $frequency) * 1e15" \
            "let q_$name = imag(id) / real(id)" \
            "print c_${name}_ff q_$name"
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}


proc var::figures {text} {
    variable points
    set figures {}
    set quality {}
    foreach {name vtune} $points {
        dict set figures c_${name}_ff [bench::printed var $text c_${name}_ff number]
        lappend quality [bench::printed var $text q_$name number]
    }
    set high [dict get $figures c_0v_ff]
    set low [dict get $figures c_1v8_ff]
    dict set figures ratio [expr {$high / $low}]
    dict set figures span_ff [expr {$high - $low}]
    dict set figures q_min [tcl::mathfunc::min {*}$quality]
    return $figures
}

proc var::measure {cell header netlist folder} {
    set vg [dict get [params $cell] vg]
    figures [bench::simulate var [deck $cell $vg $header $netlist] $folder var {singular matrix}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bench::main var $argv} message]} {
        puts stderr $message
        exit 1
    }
}
