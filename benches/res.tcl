# usage: tclsh benches/res.tcl CELL, from signoff

namespace eval res {
    variable common 0.9
    variable step 0.01
    variable ports {c p n b}
    variable number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
}

proc res::read_text {path what} {
    if {![file isfile $path]} {
        error "res: the $what $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ports of the cell's .subckt line, continuation lines joined
proc res::subckt_ports {text cell} {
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
    error "res: the netlist has no .subckt $cell"
}

proc res::deck {cell header netlist} {
    variable common
    variable step
    variable ports
    set order [subckt_ports [read_text $netlist netlist] $cell]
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

# log lines that void a run
proc res::errors {text} {
    set pattern {(?:Error|ERROR|Fatal|FATAL)\M|error:|simulation\(s\) aborted|Timestep too small|no such vector|Unable to open|could not find|cannot open|Too (?:few|many) parameters}
    set found {}
    foreach line [split $text \n] {
        if {[regexp $pattern $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

proc res::simulate {deck folder} {
    file mkdir $folder
    set path [file join $folder res.sp]
    set log [file join $folder res.log]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel

    set failed [catch {exec ngspice -b $path >& $log} message]
    set text [read_text $log log]
    set found [errors $text]
    if {$found ne {}} {
        error "res: ngspice reported '[lindex $found 0]'; see $log"
    }
    if {$failed} {
        error "res: ngspice failed ($message); see $log"
    }
    return $text
}

# res_p and res_n from the printed lines of a run, the larger and the smaller
proc res::figures {text} {
    variable number
    set figures {}
    foreach side {p n} {
        set values {}
        foreach line [split $text \n] {
            if {[regexp "^\\s*res_$side\\s*=\\s*(.*?)\\s*\$" $line -> value]} {
                lappend values $value
            }
        }
        if {[llength $values] != 1} {
            error "res: res_$side was printed [llength $values] times, not once"
        }
        set value [lindex $values 0]
        if {![regexp "^$number\$" $value] || $value <= 0} {
            error "res: res_$side is '$value', not a positive resistance"
        }
        dict set figures res_${side}_ohm [expr {double($value)}]
    }
    set sides [list [dict get $figures res_p_ohm] [dict get $figures res_n_ohm]]
    dict set figures res_ohm [tcl::mathfunc::max {*}$sides]
    dict set figures res_low_ohm [tcl::mathfunc::min {*}$sides]
    return $figures
}

proc res::measure {cell header netlist folder} {
    figures [simulate [deck $cell $header $netlist] $folder]
}

proc res::main {arguments} {
    global env
    if {[llength $arguments] != 1} {
        error "usage: tclsh benches/res.tcl CELL"
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "res: $name is not set; signoff runs this bench"
        }
    }
    set figures [measure [lindex $arguments 0] $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $env(SIGNOFF_DIR)]
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {res::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
