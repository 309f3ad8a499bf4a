# usage: tclsh benches/ron.tcl CELL, from signoff

source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval ron {
    variable gate 1.8
    variable drain 0.01
    variable ports {d_p s_p d_n s_n g b}

    # A switch in isolated wells takes its gates from vg and its bodies from
    # vb, each through its feed resistors, and its deep n-well w sits on the
    # supply.
    variable isolated_ports {d_p s_p d_n s_n vg vb w b}
    variable supply 1.8

    # off capacitance at the mid band, gate at 0 V
    variable frequency 2.6e9
}

# the off capacitance can be left out, since its four AC runs take most of
# the time on a resistance extraction
proc ron::deck {cell header netlist {capacitance 1}} {
    variable gate
    variable drain
    variable ports
    variable isolated_ports
    variable supply
    variable frequency
    set order [bench::subckt_ports ron [bench::read_text ron $netlist netlist] $cell]
    set isolated [expr {"vg" in $order}]
    set expected [expr {$isolated ? $isolated_ports : $ports}]
    foreach port $expected {
        if {$port ni $order} {
            error "ron: the .subckt $cell has no port $port (it has: $order)"
        }
    }
    if {[llength $order] != [llength $expected]} {
        error "ron: the .subckt $cell has ports $order, not $expected"
    }
    if {![file isfile $header]} {
        error "ron: the header $header does not exist"
    }
    if {$isolated} {
        set bias [list "vg vg 0 $gate" "vb vb 0 0" "vw w 0 $supply" "vsub b 0 0"]
    } else {
        set bias [list "vg g 0 $gate" "vb b 0 0"]
    }

    return [join [list \
        "* on-resistance of $cell" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        "xdut $order $cell" \
        {*}$bias \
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
        {*}[expr {$capacitance ? [concat {"alter vg dc = 0"} [coff_lines $frequency]] : {}}] \
        ".endc" \
        ".end" \
    ] \n]\n
}

# One AC run for each drain and source with the gate off: the capacitance
# from that port to every other, which the AC source alone drives.
proc ron::coff_lines {frequency} {
    set lines {}
    set last {}
    foreach terminal {d s} {
        foreach side {p n} {
            set source v$terminal$side
            if {$last ne ""} {
                lappend lines "alter @$last\[acmag\] = 0"
            }
            lappend lines "alter @$source\[acmag\] = 1" \
                "ac lin 1 $frequency $frequency" \
                "let coff_${terminal}_$side = -imag(i($source)) / (2 * pi * real(frequency))" \
                "print coff_${terminal}_$side"
            set last $source
        }
    }
    return $lines
}

# ron_p and ron_n from the printed lines of a run, and the larger of the two;
# the off capacitance of each drain and source in fF, the larger side of
# each, and the larger of those
proc ron::figures {text {capacitance 1}} {
    set figures {}
    foreach side {p n} {
        dict set figures ron_${side}_ohm [bench::printed ron $text ron_$side resistance]
    }
    dict set figures ron_ohm [expr {max([dict get $figures ron_p_ohm], [dict get $figures ron_n_ohm])}]
    if {!$capacitance} {
        return $figures
    }
    foreach terminal {d s} {
        foreach side {p n} {
            set value [bench::printed ron $text coff_${terminal}_$side capacitance]
            dict set figures coff_${terminal}_${side}_ff [expr {$value * 1e15}]
        }
        dict set figures coff_${terminal}_ff [expr {max([dict get $figures coff_${terminal}_p_ff], [dict get $figures coff_${terminal}_n_ff])}]
    }
    dict set figures coff_ff [expr {max([dict get $figures coff_d_ff], [dict get $figures coff_s_ff])}]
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
