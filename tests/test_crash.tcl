source [file join [file dirname [info script]] lib.tcl]
source [file join $root benches split.tcl]

set cases [file join $root tests cases]
set build [expr {[info exists env(TILCO_BUILD)] ? $env(TILCO_BUILD) : [file join $root build]}]
set folder [file normalize [file join $build tests crash]]
file delete -force $folder
file mkdir $folder

# cell, its case script, its ports and the device it holds
set layouts {
    varactor_body varactor_body.tcl {b g w} sky130_fd_pr__cap_var_lvt
    marked_line marked_line.tcl {a b} sky130_fd_pr__res_generic_m4
}

# Both cells are drawn in one Magic run with the kit's generators.
proc crash_draw {folder} {
    global layouts
    draw_cases $folder [lmap {cell script ports device} $layouts {set script}]
    foreach {cell script ports device} $layouts {
        if {![file isfile [file join $folder $cell.gds]]} {
            error "Magic wrote no $cell.gds; see [file join $folder draw.log]"
        }
    }
}

# The capacitance-only run takes the script that split::launch wrote for
# the rc run and drops its five extresist lines, so that the two differ in
# the resistance step alone.
proc crash_capacitance {tech cell rc folder} {
    set text [bench::read_text crash [file join $rc extract.tcl] "rc extraction script"]
    set lines {}
    set dropped 0
    set moved 0
    foreach line [split $text \n] {
        if {[regexp {^(extresist|ext2spice extresist) } $line]} {
            incr dropped
            continue
        }
        if {[string match "cd *" $line]} {
            set line [list cd $folder]
            incr moved
        }
        lappend lines $line
    }
    if {$dropped != 5 || $moved != 1} {
        error "crash: the rc script of split::launch holds $dropped extresist lines and $moved cd lines, not 5 and 1"
    }
    file mkdir $folder
    set script [file join $folder extract.tcl]
    bench::write_text $script [join $lines \n]
    return [open |[list magic -dnull -noconsole -rcfile /dev/null -T [file normalize $tech] $script </dev/null 2>@1] r]
}

# ports and the models of the X and R lines of the cell's netlist
proc crash_summary {cell netlist} {
    set text [bench::read_text crash $netlist netlist]
    set ports [lsort [bench::subckt_ports crash $text $cell]]
    set models {}
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^[xr]} [lindex $words 0]]} continue
        foreach word [lrange $words 1 end] {
            if {[string match sky130_fd_pr__* $word] && $word ni $models} {
                lappend models $word
            }
        }
    }
    return [list $ports [lsort $models]]
}

if {[catch {crash_draw $folder} drawn]} {
    set drawn "error: $drawn"
}

foreach {cell script ports device} $layouts {
    if {[string match error:* $drawn]} {
        set results [dict create rc $drawn c $drawn]
    } elseif {[catch {
        set tech [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
        set place [file join $folder $cell]
        set stripped [split::strip_pins [file join $folder $cell.gds] [file join $place $cell.gds]]
        set rc [file join $place rc]
        set channels [dict create rc [split::launch $tech $stripped $cell $rc]]
        dict set channels c [crash_capacitance $tech $cell $rc [file join $place c]]
    } message]} {
        set results [dict create rc "error: $message" c "error: $message"]
        if {[info exists channels]} {
            dict for {kind channel} $channels {
                catch {close $channel}
            }
        }
    } else {
        set results {}
        dict for {kind channel} $channels {
            if {[catch {crash_summary $cell [split::collect $cell [file join $place $kind] $channel]} result]} {
                set result "error: $result"
            }
            dict set results $kind $result
        }
    }
    unset -nocomplain channels

    # signoff's rc extraction, which crashes today
    case crash_${cell}_rc {dict get $results rc} [list $ports $device]

    # the same script without the resistance step
    case crash_${cell}_c {dict get $results c} [list $ports $device]
}
