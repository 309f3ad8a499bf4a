# usage: tclsh benches/ron.tcl CELL, from signoff

source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval ron {
    variable gate 1.8
    variable drain 0.01
    variable ports {d_p s_p d_n s_n g b}
}

proc ron::deck {cell header netlist} {
    variable gate
    variable drain
    variable ports
    set order [bench::subckt_ports ron [bench::read_text ron $netlist netlist] $cell]
    foreach port $ports {
        if {$port ni $order} {
            error "ron: the .subckt $cell has no port $port (it has: $order)"
        }
    }
    if {[llength $order] != [llength $ports]} {
        error "ron: the .subckt $cell has ports $order, not $ports"
    }
    if {![file isfile $header]} {
        error "ron: the header $header does not exist"
    }

    return [join [list \
        "* on-resistance of $cell" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        "xdut $order $cell" \
        "vg g 0 $gate" \
        "vb b 0 0" \
        "vsp s_p 0 0" \
        "vsn s_n 0 0" \
        "vdp d_p 0 $drain" \
        "vdn d_n 0 $drain" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let ron_p = (v(d_p) - v(s_p)) / -i(vdp)" \
        "let ron_n = (v(d_n) - v(s_n)) / -i(vdn)" \
        "print ron_p ron_n" \
        ".endc" \
        ".end" \
    ] \n]\n
}

# ron_p and ron_n from the printed lines of a run, and the larger of the two
proc ron::figures {text} {
    set figures {}
    foreach side {p n} {
        dict set figures ron_${side}_ohm [bench::printed ron $text ron_$side resistance]
    }
    dict set figures ron_ohm [expr {max([dict get $figures ron_p_ohm], [dict get $figures ron_n_ohm])}]
    return $figures
}

proc ron::measure {cell header netlist folder} {
    figures [bench::simulate ron [deck $cell $header $netlist] $folder ron]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bench::main ron $argv} message]} {
        puts stderr $message
        exit 1
    }
}
