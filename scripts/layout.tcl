# magic batch script: draws the cells named in TILCO_CELLS (all when empty)
# and writes their GDS and Magic views under TILCO_BUILD
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require tilco

set build [expr {[info exists env(TILCO_BUILD)] ? $env(TILCO_BUILD) : [file join $root build]}]
set wanted [expr {[info exists env(TILCO_CELLS)] ? $env(TILCO_CELLS) : ""}]

set status 0
foreach params [tilco::cells] {
    set cell [dict get $params cell]
    if {$wanted ne "" && $cell ni $wanted} continue
    if {[catch {tilco::build $params $build} message]} {
        puts stderr "tilco: $cell failed: $message"
        set status 1
        continue
    }
    puts "tilco: wrote $cell"
}
quit -noprompt
