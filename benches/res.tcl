# usage: tclsh benches/res.tcl CELL, from signoff

source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval res {
    variable common 0.9
    variable step 0.01
    variable ports {c p n b}
}

proc res::deck {cell header netlist} {
    variable common
    variable step
    variable ports
    set order [bench::subckt_ports res [bench::read_text res $netlist netlist] $cell]
    foreach port $ports {
        if {$port ni $order} {
            error "res: the .subckt $cell has no port $port (it has: $order)"
        }
    }
    if {[llength $order] != [llength $ports]} {
        error "res: the .subckt $cell has ports $order, not $ports"
    }
    if {![file isfile $header]} {
        error "res: the header $header does not exist"
    }

    set low [expr {$common - $step}]
    return [join [list \
        "* resistance of $cell" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        "xdut $order $cell" \
        "vc c 0 $common" \
        "vp p 0 $low" \
        "vn n 0 $low" \
        "vb b 0 0" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let res_p = (v(c) - v(p)) / i(vp)" \
        "let res_n = (v(c) - v(n)) / i(vn)" \
        "print res_p res_n" \
        ".endc" \
        ".end" \
    ] \n]\n
}

# res_p and res_n from the printed lines of a run, the larger and the smaller
proc res::figures {text} {
    set figures {}
    foreach side {p n} {
        dict set figures res_${side}_ohm [bench::printed res $text res_$side resistance]
    }
    set sides [list [dict get $figures res_p_ohm] [dict get $figures res_n_ohm]]
    dict set figures res_ohm [tcl::mathfunc::max {*}$sides]
    dict set figures res_low_ohm [tcl::mathfunc::min {*}$sides]
    return $figures
}

proc res::measure {cell header netlist folder} {
    figures [bench::simulate res [deck $cell $header $netlist] $folder res]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bench::main res $argv} message]} {
        puts stderr $message
        exit 1
    }
}
