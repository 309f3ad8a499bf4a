# usage: tclsh benches/loop.tcl [FOLDER [RUN]]
#
# Prints the inductance and Q of every mode of the vco spiral and the Q of
# its branches at tt, with and without its guard ring closed, on the lumped
# model of the schematic. With RUN, a sign-off run folder of the spiral
# (build/signoff/prims/spec/spiral_vco/tt, for example), the extracted
# netlist of that run is measured as well. Results go to FOLDER/loop.txt
# (build/loop by default).

source [file join [file dirname [file normalize [info script]]] bench.tcl]
source [file join [file dirname [file normalize [info script]]] levers.tcl]

namespace eval loop {
    # centre height and thickness of met1, in um
    variable met1 {z 1.5561 thickness 0.36}

    # sheet resistance of the ring's tap (p+), li and met1 in ohm per square,
    # from the extract section of the kit's Magic technology file (sky130A.tech,
    # style ngspice)
    variable sheets {tap 197 li 12.8 met1 0.125}

    variable figures {
        l_low_nh q_low l_mid_nh q_mid l_high_nh q_high
        q_a_1g6 q_a_2g6 q_a_3g9 q_b_1g6 q_b_2g6 q_b_3g9 q_v_1g6 q_v_2g6 q_v_3g9
        l_aa_1g6_nh l_bb_1g6_nh m_1g6_nh l_aa_2g6_nh l_bb_2g6_nh m_2g6_nh l_aa_3g9_nh l_bb_3g9_nh m_3g9_nh
    }
}

# The spiral's guard ring as a closed loop {name pieces ohms}. Its centre
# line runs counter-clockwise at met1's height, and its tap, li and met1
# carry the current in parallel. The dc resistance is used at every band,
# because met1 (0.36 um) is about a fifth of its skin depth at 3.9 GHz.
proc loop::ring {params {name ring}} {
    variable met1
    variable sheets
    set width [tilco::um [tilco::rule ring_width]]
    set half [expr {[dict get $params size] / 2.0 + [dict get $params clearance] + $width / 2.0}]
    set z [dict get $met1 z]
    set thickness [dict get $met1 thickness]

    set corners [list [list -$half -$half] [list $half -$half] [list $half $half] [list -$half $half]]
    set pieces {}
    foreach a $corners b [concat [lrange $corners 1 end] [lrange $corners 0 0]] {
        lappend pieces [list {*}$a {*}$b $z $width $thickness]
    }

    set conductance 0.0
    foreach sheet [dict values $sheets] {
        set conductance [expr {$conductance + 1.0 / $sheet}]
    }
    set squares [expr {8 * $half / $width}]
    return [list $name $pieces [expr {$squares / $conductance}]]
}

# the figures of a spiral set's schematic model with the loops at a corner
proc loop::measure {params loops corner folder} {
    file mkdir $folder
    set header [bench::corner_header loop $corner [file join $folder header.spice]]
    return [levers::measure $params 0 $header $folder $loops]
}

# The figures of a sign-off run of a spiral cell with the loops, from the
# run's extracted netlist and header and the cell's GDS, as spiral::measure
# takes them. The run folder is .../spiral_SET/CORNER.
proc loop::measure_run {run loops folder} {
    set cell tilco_[file tail [file dirname [file normalize $run]]]
    spiral::params $cell
    foreach {name what} {header.spice header cells.spice netlist} {
        if {![file isfile [file join $run $name]]} {
            error "loop: the $what [file join $run $name] does not exist"
        }
    }
    return [spiral::measure $cell [file join $run header.spice] [file join $run cells.spice] $folder $loops]
}

# one line per figure: without, with the loops, and the change in percent
proc loop::table {open closed} {
    variable figures
    set lines [list [format "%-10s %10s %10s %9s" figure open closed change]]
    foreach figure $figures {
        set before [dict get $open $figure]
        set after [dict get $closed $figure]
        lappend lines [format "%-10s %10.4f %10.4f %8.2f%%" $figure $before $after \
            [expr {100.0 * ($after - $before) / $before}]]
    }
    return $lines
}

proc loop::main {arguments} {
    if {[llength $arguments] > 2} {
        error "usage: tclsh benches/loop.tcl \[FOLDER \[RUN\]\]"
    }
    lassign $arguments folder run
    if {$folder eq ""} {
        set folder [file join [tilco::root] build loop]
    }
    file delete -force $folder
    file mkdir $folder
    set params [tilco::resolve spiral vco]
    set ring [ring $params]
    set inductance [lindex [inductance::segment_matrix [list [lindex $ring 1]]] 0 0]

    set lines [list [format "vco ring closed: %.1f ohm, %.4f nH" [lindex $ring 2] [expr {$inductance * 1e9}]] \
        "" "schematic model, tt"]
    set open [measure $params {} tt [file join $folder model open]]
    set closed [measure $params [list $ring] tt [file join $folder model closed]]
    lappend lines {*}[table $open $closed]

    if {$run ne ""} {
        lappend lines "" "extracted, [file normalize $run]"
        set open [measure_run $run {} [file join $folder run open]]
        set closed [measure_run $run [list $ring] [file join $folder run closed]]
        lappend lines {*}[table $open $closed]
    }
    puts [join $lines \n]
    bench::write_text [file join $folder loop.txt] [join $lines \n]\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {loop::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
