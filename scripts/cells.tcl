# prints one line per cell: its name and its resolved parameters, or, with
# keys given, its name and the value of each key ("-" where the set has none)
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require tilco

foreach params [tilco::cells] {
    if {$argc == 0} {
        puts "[dict get $params cell] $params"
        continue
    }
    set line [list [dict get $params cell]]
    foreach key $argv {
        set value [expr {[dict exists $params $key] ? [dict get $params $key] : "-"}]
        if {[llength $value] != 1} {
            puts stderr "cells: [dict get $params cell] has '$value' for $key, not one word"
            exit 1
        }
        lappend line $value
    }
    puts [join $line]
}
