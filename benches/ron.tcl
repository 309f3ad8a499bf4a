# usage: tclsh benches/ron.tcl CELL, from signoff

namespace eval ron {
    variable gate 1.8
    variable drain 0.01
    variable ports {d_p s_p d_n s_n g b}
    variable number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
}

proc ron::read_text {path what} {
    if {![file isfile $path]} {
        error "ron: the $what $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ports of the cell's .subckt line, continuation lines joined
proc ron::subckt_ports {text cell} {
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
    error "ron: the netlist has no .subckt $cell"
}

proc ron::deck {cell header netlist} {
    variable gate
    variable drain
    variable ports
    set order [subckt_ports [read_text $netlist netlist] $cell]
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

# log lines that void a run
proc ron::errors {text} {
    set pattern {(?:Error|ERROR|Fatal|FATAL)\M|error:|simulation\(s\) aborted|Timestep too small|no such vector|Unable to open|could not find|cannot open|Too (?:few|many) parameters}
    set found {}
    foreach line [split $text \n] {
        if {[regexp $pattern $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

proc ron::simulate {deck folder} {
    file mkdir $folder
    set path [file join $folder ron.sp]
    set log [file join $folder ron.log]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel

    set failed [catch {exec ngspice -b $path >& $log} message]
    set text [read_text $log log]
    set found [errors $text]
    if {$found ne {}} {
        error "ron: ngspice reported '[lindex $found 0]'; see $log"
    }
    if {$failed} {
        error "ron: ngspice failed ($message); see $log"
    }
    return $text
}

# ron_p and ron_n from the printed lines of a run, and the larger of the two
proc ron::figures {text} {
    variable number
    set figures {}
    foreach side {p n} {
        set values {}
        foreach line [split $text \n] {
            if {[regexp "^\\s*ron_$side\\s*=\\s*(.*?)\\s*\$" $line -> value]} {
                lappend values $value
            }
        }
        if {[llength $values] != 1} {
            error "ron: ron_$side was printed [llength $values] times, not once"
        }
        set value [lindex $values 0]
        if {![regexp "^$number\$" $value] || $value <= 0} {
            error "ron: ron_$side is '$value', not a positive resistance"
        }
        dict set figures ron_${side}_ohm [expr {double($value)}]
    }
    dict set figures ron_ohm [expr {max([dict get $figures ron_p_ohm], [dict get $figures ron_n_ohm])}]
    return $figures
}

proc ron::measure {cell header netlist folder} {
    figures [simulate [deck $cell $header $netlist] $folder]
}

proc ron::main {arguments} {
    global env
    if {[llength $arguments] != 1} {
        error "usage: tclsh benches/ron.tcl CELL"
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "ron: $name is not set; signoff runs this bench"
        }
    }
    set figures [measure [lindex $arguments 0] $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_DIR)]
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ron::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
