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

# ok when value lies within tolerance, a fraction, of expected
proc near {value expected tolerance} {
    if {abs($value - $expected) > $tolerance * abs($expected)} {
        error "[format %.6g $value] against [format %.6g $expected]"
    }
    return ok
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

source [file join $root benches bench.tcl]

proc kit_section {path name} {
    bench::kit_section $path $name
}

# Draws the case scripts in one Magic run with the kit's start-up file, in
# folder, which is also Magic's HOME. A script that fails stops the run with
# the first line that names it.
proc draw_cases {folder scripts} {
    global root cases env
    set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file isfile $magicrc]} {
        error "no Magic start-up file $magicrc"
    }
    set lines [list [list lappend auto_path $root] [list cd $folder]]
    foreach script $scripts {
        lappend lines "if {\[catch {source [list [file join $cases $script]]} message\]} {puts \"draw error: $script: \$message\"}"
    }
    lappend lines "quit -noprompt"
    set path [file join $folder draw.tcl]
    bench::write_text $path [join $lines \n]\n
    set text [exec env HOME=$folder magic -dnull -noconsole -rcfile $magicrc $path </dev/null 2>@1]
    bench::write_text [file join $folder draw.log] $text
    if {[regexp -line {^draw error: .*} $text line]} {
        error $line
    }
}
