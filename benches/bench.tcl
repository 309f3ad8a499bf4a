# shared by the command benches; name is the bench's own, which leads every
# message

namespace eval bench {
    # signoff's corners (signoff/prims.limits.toml): the kit's library
    # section, the level of its resistor and capacitor parameters and files,
    # and the temperature
    variable corners {tt {tt nom typical 27} ss {ss high high 125} ff {ff low low -40}}
    variable number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    variable failures {(?:Error|ERROR|Fatal|FATAL)\M|error:|simulation\(s\) aborted|Timestep too small|no such vector|Unable to open|could not find|cannot open|Too (?:few|many) parameters}
}

proc bench::read_text {name path what} {
    if {![file isfile $path]} {
        error "$name: the $what $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc bench::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ports of the cell's .subckt line, continuation lines joined
proc bench::subckt_ports {name text cell} {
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
    error "$name: the netlist has no .subckt $cell"
}

# log lines that void a run; more adds alternatives to the pattern
proc bench::errors {text {more {}}} {
    variable failures
    set pattern [expr {$more eq "" ? $failures : "$failures|$more"}]
    set found {}
    foreach line [split $text \n] {
        if {[regexp $pattern $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# The one value that a run printed as "figure = value", as a number. A
# positive kind (capacitance, say) also refuses zero and below and is named
# in the error.
proc bench::printed {name text figure {positive {}}} {
    variable number
    set values {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*$figure\\s*=\\s*(.*?)\\s*\$" $line -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        error "$name: $figure was printed [llength $values] times, not once"
    }
    set value [lindex $values 0]
    if {$positive eq ""} {
        if {![regexp "^$number\$" $value]} {
            error "$name: $figure is '$value', not a number"
        }
    } elseif {![regexp "^$number\$" $value] || $value <= 0} {
        error "$name: $figure is '$value', not a positive $positive"
    }
    return [expr {double($value)}]
}

# runs the deck as FOLDER/FILE.sp and returns its log
proc bench::simulate {name deck folder file {more {}}} {
    file mkdir $folder
    set path [file join $folder $file.sp]
    set log [file join $folder $file.log]
    write_text $path $deck

    set failed [catch {exec ngspice -b $path >& $log} message]
    set text [read_text $name $log log]
    set found [errors $text $more]
    if {$found ne {}} {
        error "$name: ngspice reported '[lindex $found 0]'; see $log"
    }
    if {$failed} {
        error "$name: ngspice failed ($message); see $log"
    }
    return $text
}

# the command line of a bench: NAME::measure on signoff's files, each figure
# printed as "name = value"
proc bench::main {name arguments} {
    global env
    if {[llength $arguments] != 1} {
        error "usage: tclsh benches/$name.tcl CELL"
    }
    foreach variable {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($variable)] || $env($variable) eq ""} {
            error "$name: $variable is not set; signoff runs this bench"
        }
    }
    set figures [${name}::measure [lindex $arguments 0] $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
        $env(SIGNOFF_DIR)]
    dict for {figure value} $figures {
        puts "$figure = $value"
    }
}

# The kit's combined library section as .include lines with whole paths, as
# signoff writes it, because ngspice takes seconds to read it through .lib.
proc bench::kit_section {path name} {
    set text [read_text bench $path "model library"]
    if {![regexp -line -indices "^\\.lib $name\\s*\$" $text start]} {
        error "no section $name in $path"
    }
    set lines {}
    foreach line [split [string range $text [lindex $start 1]+1 end] \n] {
        set words [regexp -all -inline {\S+} [string map {\" "" ' ""} $line]]
        switch -glob -- [lindex $words 0] {
            .endl {
                return $lines
            }
            .lib {
                lappend lines {*}[kit_section [file join [file dirname $path] [lindex $words 1]] [lindex $words 2]]
            }
            .include {
                lappend lines ".include [file join [file dirname $path] [lindex $words 1]]"
            }
            .* {
                lappend lines $line
            }
        }
    }
    error "section $name in $path has no .endl"
}

# The header of one of signoff's corners at path: the kit's section with its
# resistor and capacitor corner in place of the typical one, the temperature
# and vdd. name leads every message.
proc bench::corner_header {name corner path} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "$name: no corner $corner (corners: [join [dict keys $corners] {, }])"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "$name: PDK_ROOT is not set"
    }
    lassign [dict get $corners $corner] section level rescap temperature
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set lines {}
    foreach line [kit_section $library $section] {
        lappend lines [string map [list parameters_res_nom parameters_res_$level parameters_cap_nom parameters_cap_$level \
            res_typical__cap_typical res_${rescap}__cap_$rescap] $line]
    }
    lappend lines ".temp $temperature" ".param vdd=1.8"
    write_text $path [join $lines \n]\n
    return $path
}
