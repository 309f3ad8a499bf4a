source [file join [file dirname [info script]] lib.tcl]

set build [expr {[info exists env(TILCO_BUILD)] ? $env(TILCO_BUILD) : [file join $root build]}]
set work [file join $build tests faults]
file delete -force $work
file mkdir $work

# name and patch of every [[fault]] entry that has a patch
proc fault_patches {text} {
    set found {}
    set blocks [split [string map [list "\n\[\[fault\]\]" \x01] "\n$text"] \x01]
    foreach block [lrange $blocks 1 end] {
        set block [lindex [split [regsub {\n\[} $block \x02] \x02] 0]
        if {![regexp -line {^name = "([^"]+)"} $block -> name]} {
            error "a \[\[fault\]\] entry has no name"
        }
        if {[regexp -line {^patch = "([^"]+)"} $block -> patch]} {
            lappend found $name $patch
        }
    }
    return $found
}

# a copy of the sources with the patch applied, built as make builds it
proc patched_build {patch folder} {
    global root
    if {![file isfile $patch]} {
        error "no patch $patch"
    }
    set channel [open $patch]
    set text [read $channel]
    close $channel
    if {![regexp -nocase {^[^\n]*deliberate test bug} $text]} {
        error "the first line of $patch does not say it is a deliberate test bug"
    }
    file delete -force $folder
    file mkdir $folder
    foreach item {Makefile tilco params scripts xschem checks} {
        file copy [file join $root $item] $folder
    }
    if {[catch {exec patch -p1 --batch --silent -d $folder < $patch} message]} {
        error "$patch does not apply: $message"
    }
    if {[catch {exec make -C $folder layout BUILD=[file join $folder build] 2>@1} message]} {
        error "the patched copy does not build: [lrange [split $message \n] end-3 end]"
    }
    return built
}

set channel [open [file join $root signoff prims.toml]]
set config [read $channel]
close $channel
set faults [fault_patches $config]

case faults_listed {llength $faults} 6
foreach {name patch} $faults {
    case "fault_${name}_builds" {patched_build [file join $root $patch] [file join $work $name]} built
}

# patches that must be refused
set garbled [file join $work garbled.patch]
set channel [open $garbled w]
puts $channel "Deliberate test bug: a hunk that matches nothing.\n--- a/tilco/xpair.tcl\n+++ b/tilco/xpair.tcl\n@@ -1,1 +1,1 @@\n-no such line\n+nothing"
close $channel
rejects garbled_patch_fails {patched_build $garbled [file join $work garbled]} "*does not apply*"

set unmarked [file join $work unmarked.patch]
set channel [open $unmarked w]
puts $channel "--- a/tilco/xpair.tcl\n+++ b/tilco/xpair.tcl"
close $channel
rejects unmarked_patch_fails {patched_build $unmarked [file join $work unmarked]} "*does not say it is a deliberate test bug*"
rejects missing_patch_fails {patched_build [file join $work none.patch] [file join $work none]} "no patch*"
rejects fault_without_name_fails {fault_patches "\[\[fault\]\]\npatch = \"x\"\n"} "*has no name*"
