# prints one line per cell: its name and its resolved parameters
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require tilco

foreach params [tilco::cells] {
    puts "[dict get $params cell] $params"
}
