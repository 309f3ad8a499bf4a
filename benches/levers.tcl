# usage: tclsh benches/levers.tcl [FOLDER]
#
# The lever study of the vco spiral (doc/primitives.rst, Spiral levers): the
# inductance and Q of every mode, and the Q of branches a and b, of each
# variant below at tt and ss, from the lumped model of the schematic
# (tilco::spiral_model), which needs no layout. Each variant is the vco set with some parameters changed. The
# shielded variants put a grounded met1 plane under the whole spiral in the
# model only; no cell draws it. The last part repeats the substrate sweep of
# finding L10 on the chosen set. make levers runs it; CI does not.

source [file join [file dirname [file normalize [info script]]] bench.tcl]
source [file join [file dirname [file normalize [info script]]] spiral.tcl]

namespace eval levers {
    # name, parameters over the vco set, shield
    variable variants {
        start       {stack {} stack_turns 0} 0
        stack_b     {stack {b} stack_turns 0} 0
        stack_bv    {stack {b v} stack_turns 0} 0
        stack_bv_a1 {stack {b v} stack_turns 1} 0
        stack_all   {stack {b v} stack_turns 3} 0
        shield      {stack {} stack_turns 0} 1
        chosen      {} 0
        chosen_shield {} 1
    }

    # signoff's corners of the study (bench::corner_header)
    variable corners {tt ss}

    # substrate resistivities of the sweep in ohm cm
    variable resistivities {1 10 100 1e5}

    variable figures {l_low_nh q_low l_mid_nh q_mid l_high_nh q_high l_aa_3g9_nh q_a_1g6 q_b_2g6}
}

proc levers::header {corner path} {
    return [bench::corner_header levers $corner $path]
}

# the figures of one variant at one corner
proc levers::measure {params shield header folder {loops {}}} {
    set kind [dict get $params kind]
    set pins [tilco::spiral_pins $kind]
    set map {}
    foreach pin $pins {
        dict set map $pin $pin
    }
    set params [tilco::spiral_shape $params]
    set cell tilco_spiral_lever
    file mkdir $folder
    set netlists {}
    foreach {tag frequency} $spiral::bands {
        set path [file join $folder model_$tag.spice]
        set body [tilco::spiral_model $params x $map $frequency $shield $loops]
        bench::write_text $path ".subckt ${cell}_$tag [join $pins]\n$body\n.ends ${cell}_$tag\n"
        lappend netlists $path
    }
    set log [bench::simulate levers [spiral::deck $cell $kind $pins $header $netlists] $folder spiral]
    return [spiral::figures $log $kind]
}

proc levers::row {name corner values} {
    variable figures
    set printed {}
    foreach figure $figures {
        lappend printed [format %.3f [dict get $values $figure]]
    }
    return [format "%-14s %-3s %s" $name $corner [join $printed "  "]]
}

proc levers::main {arguments} {
    variable variants
    variable corners
    variable resistivities
    variable figures
    set folder [expr {[llength $arguments] ? [lindex $arguments 0] : [file join [tilco::root] build levers]}]
    file delete -force $folder
    file mkdir $folder
    set base [tilco::resolve spiral vco]

    set lines [list "variant        cor [join $figures {  }]"]
    foreach {name over shield} $variants {
        foreach corner $corners {
            set run [file join $folder $name $corner]
            file mkdir $run
            set header [header $corner [file join $run header.spice]]
            lappend lines [row $name $corner [measure [dict merge $base $over] $shield $header $run]]
            puts [lindex $lines end]
        }
    }

    # finding L10: the chosen set at tt over the substrate resistivity,
    # bare and shielded, where no substrate resistance is left
    set saved $annotate::resistivity
    foreach shield {0 1} suffix {{} _shield} {
        foreach rho $resistivities {
            # ohm cm to ohm um
            set annotate::resistivity [expr {$rho * 1e4}]
            set run [file join $folder rho_$rho$suffix]
            file mkdir $run
            set header [header tt [file join $run header.spice]]
            lappend lines [row "rho_$rho$suffix" tt [measure $base $shield $header $run]]
            puts [lindex $lines end]
        }
    }
    set annotate::resistivity $saved
    bench::write_text [file join $folder levers.txt] [join $lines \n]\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
    package require tilco
    if {[catch {levers::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
