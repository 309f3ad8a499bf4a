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

source [file join $root benches bench.tcl]

proc kit_section {path name} {
    bench::kit_section $path $name
}
