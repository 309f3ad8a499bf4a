# magic batch script: draws the cells named in TILCO_CELLS (all when empty)
# and writes their GDS, Magic and LEF views under TILCO_BUILD
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require tilco

set build [expr {[info exists env(TILCO_BUILD)] ? $env(TILCO_BUILD) : [file join $root build]}]
set wanted [expr {[info exists env(TILCO_CELLS)] ? $env(TILCO_CELLS) : ""}]

foreach primitive $tilco::primitives {
    if {[catch {dict keys [tilco::sets $primitive]} sets]} {
        puts "tilco: $primitive failed: $sets"
        continue
    }
    foreach set $sets {
        set cell tilco_${primitive}_$set
        if {$wanted ne "" && $cell ni $wanted} continue
        if {[catch {tilco::build [tilco::resolve $primitive $set] $build} message]} {
            puts "tilco: $cell failed: $message"
            continue
        }
        puts "tilco: wrote $cell"
    }
}
quit -noprompt
