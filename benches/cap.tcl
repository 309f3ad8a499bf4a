# usage: tclsh benches/cap.tcl CELL, from signoff

source [file join [file dirname [file normalize [info script]]] bench.tcl]

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require tilco

# The capacitance is the imaginary part of each current at one frequency,
# 1 MHz. The MIM model is a plain capacitor, so the frequency does not change the figure.
namespace eval cap {
    variable frequency 1e6
    variable ports {top_p top_n bot_p0 bot_p1 bot_p2 bot_p3 bot_n0 bot_n1 bot_n2 bot_n3 b}
    variable groups {p0 p1 p2 p3 n0 n1 n2 n3}
    variable device sky130_fd_pr__cap_mim_m3_1
}

# The netlist without its cap_mim_m3_1 instances, so that a second run sees
# only what the extraction adds between the plates. Each instance goes with
# its continuation lines. ngspice joins a continuation across comment lines,
# so those do not end a statement here either.
proc cap::without_devices {text} {
    variable device
    set lines [split $text \n]

    # statements and the lines of each
    set statements {}
    set start -1
    set index 0
    foreach line $lines {
        if {[regexp {^\s*\+} $line]} {
            if {$start < 0} {
                error "cap: line [expr {$index + 1}] of the netlist continues no statement\
                    ('[string trim $line]'), so it would be left dangling"
            }
            dict lappend statements $start $index
        } elseif {![regexp {^\s*(?:\*|$)} $line]} {
            set start $index
            dict set statements $start [list $index]
        }
        incr index
    }

    # instances whose subcircuit is the device
    set dropped {}
    dict for {start members} $statements {
        set words {}
        foreach member $members {
            lappend words {*}[regexp -all -inline {\S+} [regsub {^\s*\+} [lindex $lines $member] ""]]
        }
        if {![string match -nocase x* [lindex $words 0]]} continue
        set names {}
        foreach word [lrange $words 1 end] {
            if {[string match *=* $word]} break
            lappend names $word
        }
        if {[string equal -nocase [lindex $names end] $device]} {
            foreach member $members {
                dict set dropped $member 1
            }
        }
    }
    if {[dict size $dropped] == 0} {
        error "cap: the netlist holds no $device instance"
    }

    set kept {}
    set index 0
    foreach line $lines {
        if {![dict exists $dropped $index]} {
            if {![regexp {^\s*\*} $line] && [string match -nocase *$device* $line]} {
                error "cap: line [expr {$index + 1}] of the netlist names $device but is not an instance\
                    that could be removed: '[string trim $line]'"
            }
            lappend kept $line
        }
        incr index
    }
    return [join $kept \n]
}

proc cap::params {cell} {
    if {![regexp {^tilco_mimarray_(\w+)$} $cell -> set]} {
        error "cap: $cell is not a tilco_mimarray cell"
    }
    return [tilco::resolve mimarray $set]
}

# Each copy of the array has one top plate driven and every other port on a
# 0 V source. Two copies are used so that coupling from the other half's top
# plate does not reach a bottom-plate current.
proc cap::deck {cell unit header netlist} {
    variable frequency
    variable ports
    variable device
    set order [bench::subckt_ports cap [bench::read_text cap $netlist netlist] $cell]
    foreach port $ports {
        if {$port ni $order} {
            error "cap: the .subckt $cell has no port $port (it has: $order)"
        }
    }
    if {[llength $order] != [llength $ports]} {
        error "cap: the .subckt $cell has ports $order, not $ports"
    }
    if {![file isfile $header]} {
        error "cap: the header $header does not exist"
    }

    set lines [list "* mim unit capacitance of $cell in [file tail $netlist]" ".include \"$header\"" \
        ".include \"$netlist\""]
    foreach half {p n} {
        set nets {}
        foreach port $order {
            lappend nets ${half}_$port
        }
        lappend lines "x$half $nets $cell"
        foreach port $order {
            set drive [expr {$port eq "top_$half" ? "dc 0 ac 1" : "0"}]
            lappend lines "v${half}_$port ${half}_$port 0 $drive"
        }
    }
    lappend lines \
        "xref ref_top ref_bot $device w=$unit l=$unit" \
        "vref_top ref_top 0 dc 0 ac 1" \
        "vref_bot ref_bot 0 0"

    set scale "/ (2 * pi * $frequency) * 1e15"
    set names {}
    lappend lines .control "set num_threads=1" "set numdgt=10" "ac lin 1 $frequency $frequency"
    foreach half {p n} {
        foreach index {0 1 2 3} {
            lappend lines "let c_$half${index}_ff = imag(i(v${half}_bot_$half$index)) $scale"
            lappend names c_$half${index}_ff
        }
    }
    lappend lines "let ref_ff = imag(i(vref_bot)) $scale" "print $names ref_ff" .endc .end
    return [join $lines \n]\n
}


# Figures of the two runs: total is the log of the whole netlist, coupling
# that of the copy without MIM devices. counts lists the units of groups 0
# to 3 of each half.
proc cap::figures {total coupling counts} {
    variable groups
    set figures {}
    foreach group $groups {
        dict set figures c_${group}_ff [bench::printed cap $total c_${group}_ff capacitance]
    }
    set ref [bench::printed cap $total ref_ff capacitance]

    set per_unit {}
    set couple 0.0
    set match 0.0
    foreach group $groups {
        set count [lindex $counts [string index $group 1]]
        set all [dict get $figures c_${group}_ff]
        if {[catch {bench::printed cap $coupling c_${group}_ff capacitance} extra]} {
            error "$extra, in the run without MIM devices"
        }
        if {$extra >= $all} {
            error "cap: c_${group}_ff without MIM devices is $extra fF, not below its total of $all fF"
        }
        lappend per_unit [expr {$all / $count}]
        set couple [expr {max($couple, $extra / $count / $ref * 100)}]
        set match [expr {max($match, abs(($all - $extra) / $count / $ref - 1) * 100)}]
    }
    set high [tcl::mathfunc::max {*}$per_unit]
    set low [tcl::mathfunc::min {*}$per_unit]
    dict set figures unit_high_ff $high
    dict set figures unit_low_ff $low
    dict set figures ref_ff $ref
    dict set figures coupling_pct $couple
    dict set figures match_pct $match
    dict set figures spread_pct [expr {($high - $low) / $low * 100}]
    return $figures
}

# logs of the run on the netlist and of the run on its copy without MIM devices
proc cap::runs {cell header netlist folder} {
    set unit [dict get [params $cell] unit]
    file mkdir $folder
    set bare [file join $folder without_mim.spice]
    bench::write_text $bare [without_devices [bench::read_text cap $netlist netlist]]
    set total [bench::simulate cap [deck $cell $unit $header $netlist] $folder cap {singular matrix}]
    set coupling [bench::simulate cap [deck $cell $unit $header $bare] $folder coupling {singular matrix}]
    return [list $total $coupling]
}

proc cap::measure {cell header netlist folder} {
    figures {*}[runs $cell $header $netlist $folder] [dict get [params $cell] groups]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bench::main cap $argv} message]} {
        puts stderr $message
        exit 1
    }
}
