# usage: tclsh benches/cap.tcl CELL, from signoff

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require tilco

# The capacitance is the imaginary part of each current at one frequency,
# 1 MHz. The MIM model is a plain capacitor, so the frequency does not change the figure.
namespace eval cap {
    variable frequency 1e6
    variable ports {top_p top_n bot_p0 bot_p1 bot_p2 bot_p3 bot_n0 bot_n1 bot_n2 bot_n3 b}
    variable groups {p0 p1 p2 p3 n0 n1 n2 n3}
    variable number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
}

proc cap::read_text {path what} {
    if {![file isfile $path]} {
        error "cap: the $what $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ports of the cell's .subckt line, continuation lines joined
proc cap::subckt_ports {text cell} {
    set text [regsub -all {\n\+} $text " "]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            set found {}
            foreach word [lrange $words 2 end] {
                if {[string match *=* $word]} {
                    break
                }
                lappend found [string tolower $word]
            }
            return $found
        }
    }
    error "cap: the netlist has no .subckt $cell"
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
    set order [subckt_ports [read_text $netlist netlist] $cell]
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

    set lines [list "* mim unit capacitance of $cell" ".include \"$header\"" ".include \"$netlist\""]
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
        "xref ref_top ref_bot sky130_fd_pr__cap_mim_m3_1 w=$unit l=$unit" \
        "vref_top ref_top 0 dc 0 ac 1" \
        "vref_bot ref_bot 0 0"

    set scale "/ (2 * pi * $frequency) * 1e15"
    set names {}
    lappend lines .control "set num_threads=1" "ac lin 1 $frequency $frequency"
    foreach half {p n} {
        foreach index {0 1 2 3} {
            lappend lines "let c_$half${index}_ff = imag(i(v${half}_bot_$half$index)) $scale"
            lappend names c_$half${index}_ff
        }
    }
    lappend lines "let ref_ff = imag(i(vref_bot)) $scale" "print $names ref_ff" .endc .end
    return [join $lines \n]\n
}

# log lines that void a run
proc cap::errors {text} {
    set pattern {(?:Error|ERROR|Fatal|FATAL)\M|error:|simulation\(s\) aborted|Timestep too small|no such vector|Unable to open|could not find|cannot open|Too (?:few|many) parameters|singular matrix}
    set found {}
    foreach line [split $text \n] {
        if {[regexp $pattern $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

proc cap::simulate {deck folder} {
    file mkdir $folder
    set path [file join $folder cap.sp]
    set log [file join $folder cap.log]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel

    set failed [catch {exec ngspice -b $path >& $log} message]
    set text [read_text $log log]
    set found [errors $text]
    if {$found ne {}} {
        error "cap: ngspice reported '[lindex $found 0]'; see $log"
    }
    if {$failed} {
        error "cap: ngspice failed ($message); see $log"
    }
    return $text
}

proc cap::value {text name} {
    variable number
    set values {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(.*?)\\s*\$" $line -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        error "cap: $name was printed [llength $values] times, not once"
    }
    set value [lindex $values 0]
    if {![regexp "^$number\$" $value] || $value <= 0} {
        error "cap: $name is '$value', not a positive capacitance"
    }
    return [expr {double($value)}]
}

# the printed capacitances, and the extremes of capacitance per unit over the
# groups; counts lists the units of groups 0 to 3 of each half
proc cap::figures {text counts} {
    variable groups
    set figures {}
    foreach group $groups {
        dict set figures c_${group}_ff [value $text c_${group}_ff]
    }
    set ref [value $text ref_ff]

    set per_unit {}
    set match 0.0
    foreach group $groups {
        set count [lindex $counts [string index $group 1]]
        set unit_ff [expr {[dict get $figures c_${group}_ff] / $count}]
        lappend per_unit $unit_ff
        set match [expr {max($match, abs($unit_ff / $ref - 1) * 100)}]
    }
    dict set figures unit_high_ff [tcl::mathfunc::max {*}$per_unit]
    dict set figures unit_low_ff [tcl::mathfunc::min {*}$per_unit]
    dict set figures ref_ff $ref
    dict set figures match_pct $match
    return $figures
}

proc cap::measure {cell header netlist folder} {
    set params [params $cell]
    set deck [deck $cell [dict get $params unit] $header $netlist]
    figures [simulate $deck $folder] [dict get $params groups]
}

proc cap::main {arguments} {
    global env
    if {[llength $arguments] != 1} {
        error "usage: tclsh benches/cap.tcl CELL"
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "cap: $name is not set; signoff runs this bench"
        }
    }
    set figures [measure [lindex $arguments 0] $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_DIR)]
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cap::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
