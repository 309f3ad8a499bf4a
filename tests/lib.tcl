# shared by the Tcl tests: each case prints PASS or FAIL with its name
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root

proc case {name body expected} {
    if {[catch {uplevel 1 $body} result]} {
        set result "error: $result"
    }
    if {[string match $expected $result]} {
        puts "PASS $name"
    } else {
        puts "FAIL $name: got '$result', wanted '$expected'"
    }
}

# a case that must raise an error whose message matches the pattern
proc rejects {name body pattern} {
    if {[catch {uplevel 1 $body} result]} {
        if {[string match $pattern $result]} {
            puts "PASS $name"
        } else {
            puts "FAIL $name: error '$result' does not match '$pattern'"
        }
    } else {
        puts "FAIL $name: no error, got '$result'"
    }
}

# The kit's combined library is written out section by section with whole
# paths, as signoff does, because ngspice takes seconds to read it through .lib.
proc kit_section {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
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
