source [file join [file dirname [info script]] lib.tcl]
source [file join $root benches cap.tcl]

set cases [file join $root tests cases]
set build [expr {[info exists env(TILCO_BUILD)] ? $env(TILCO_BUILD) : [file join $root build]}]
set folder [file join $build tests cap]
file delete -force $folder
file mkdir $folder

# the lines ngspice prints for groups p0 to p3, n0 to n3 and the lone unit
proc printed {values ref} {
    set lines {}
    foreach group $cap::groups value $values {
        lappend lines [format "c_%s_ff = %e" $group $value]
    }
    lappend lines [format "ref_ff = %e" $ref]
    return [join $lines \n]\n
}

# figures of a run and of its copy without MIM devices, units {1 2 4 8}
proc measured {totals couplings ref} {
    cap::figures [printed $totals $ref] [printed $couplings $ref] {1 2 4 8}
}

proc pick {figures args} {
    set values {}
    foreach name $args {
        lappend values [format %.6g [dict get $figures $name]]
    }
    return $values
}

# 0.25 fF of coupling per unit in every group
proc extremes {values ref} {
    pick [measured $values {0.25 0.5 1 2 0.25 0.5 1 2} $ref] unit_high_ff unit_low_ff match_pct
}

# the max of a row in signoff/prims.toml
proc row_max {name} {
    set text [bench::read_text cap [file join $::root signoff prims.toml] configuration]
    if {![regexp "name = \"$name\"\nfigure = \"\[^\"\]+\"\nmax = (\\S+)\n" $text -> limit]} {
        error "no row $name with a max in signoff/prims.toml"
    }
    return $limit
}

# each figure against the max of its rows for the three sets
proc past_rows {figures name row} {
    set value [dict get $figures $name]
    set result [format %.6g $value]
    foreach set {vco small large} {
        if {$value > [row_max ${row}_$set]} {
            lappend result $set
        }
    }
    return $result
}

# 11 fF a unit, 1 fF of it coupling
set totals {11 22 44 88 11 22 44 88}
set couplings {1 2 4 8 1 2 4 8}

# largest and smallest per unit, and the larger departure of the devices
# from the lone unit
case cap_picks_high_p0_low_n3 {
    extremes {10.5 20 40 80 10 20 40 78} 10
} "10.5 9.75 5"
case cap_picks_low_p0_high_n3 {
    extremes {9.75 20 40 80 10 20 40 84} 10
} "10.5 9.75 5"
case cap_match_from_low_side {
    extremes {10.25 20 40 80 10 20 40 76} 10
} "10.25 9.5 7.5"

# spread of the totals per unit
case cap_spread_high_p0_low_n3 {
    pick [measured {10.5 20 40 80 10 20 40 78} {0.25 0.5 1 2 0.25 0.5 1 2} 10] spread_pct
} 7.69231
case cap_spread_low_p0_high_n3 {
    pick [measured {9.75 20 40 80 10 20 40 84} {0.25 0.5 1 2 0.25 0.5 1 2} 10] spread_pct
} 7.69231

# largest coupling per unit, which need not be the largest coupling
case cap_couple_largest_p0 {
    pick [measured $totals {1.2 2 4 8 1 2 4 8} 10] coupling_pct
} 12
case cap_couple_largest_n3 {
    pick [measured $totals {1 2 4 8 1 2 4 9.6} 10] coupling_pct
} 12

# departure of the devices, with the coupling left out
case cap_match_coupling_left_out {
    pick [measured $totals $couplings 10] match_pct coupling_pct
} "0 10"
case cap_match_low_p0 {
    pick [measured {10.7 22 44 88 11 22 44 89.6} $couplings 10] match_pct
} 3
case cap_match_high_n3 {
    pick [measured {10.8 22 44 88 11 22 44 90.4} $couplings 10] match_pct
} 3
case cap_match_lost_unit {
    pick [measured {11 22 44 77 11 22 44 88} {1 2 4 7 1 2 4 8} 10] match_pct
} 12.5

# just past the rows
case cap_match_past_limit {
    past_rows [measured {11 22 44.404 88 11 22 44 88} $couplings 10] match_pct cmatch
} "1.01 vco small large"
case cap_couple_past_limit {
    past_rows [measured {11 23.202 44 88 11 22 44 88} {1 2.402 4 8 1 2 4 8} 10] coupling_pct ccouple
} "12.01 vco small large"
case cap_spread_past_limit {
    past_rows [measured {10 20 40 80 10.101 20 40 80} {0.5 1 2 4 0.5 1 2 4} 10] spread_pct cspread
} "1.01 vco small large"

# unreadable runs
rejects cap_rejects_garbled_line {
    cap::figures [string map {"c_p2_ff = 4.000000e+01" "c_p2_ff = 4.0e+0x"} \
        [printed {10 20 40 80 10 20 40 80} 10]] [printed $couplings 10] {1 2 4 8}
} "*c_p2_ff is '4.0e+0x', not a positive capacitance*"
rejects cap_rejects_zero {
    cap::figures [printed {10 20 40 80 10 0 40 80} 10] [printed $couplings 10] {1 2 4 8}
} "*c_n1_ff is '0.000000e+00', not a positive capacitance*"
rejects cap_rejects_missing_line {
    cap::figures [string map {"ref_ff = 1.000000e+01\n" ""} [printed {10 20 40 80 10 20 40 80} 10]] \
        [printed $couplings 10] {1 2 4 8}
} "*ref_ff was printed 0 times*"
rejects cap_rejects_garbled_coupling {
    cap::figures [printed $totals 10] [string map {"c_p1_ff = 2.000000e+00" "c_p1_ff = 2.0e+0x"} \
        [printed $couplings 10]] {1 2 4 8}
} "*c_p1_ff is '2.0e+0x', not a positive capacitance, in the run without MIM devices"
rejects cap_rejects_missing_coupling {
    cap::figures [printed $totals 10] [string map {"c_n2_ff = 4.000000e+00\n" ""} \
        [printed $couplings 10]] {1 2 4 8}
} "*c_n2_ff was printed 0 times, not once, in the run without MIM devices"
rejects cap_rejects_zero_coupling {
    cap::figures [printed $totals 10] [printed {1 2 4 8 0 2 4 8} 10] {1 2 4 8}
} "*c_n0_ff is '0.000000e+00', not a positive capacitance, in the run without MIM devices"
rejects cap_rejects_coupling_of_total {
    cap::figures [printed $totals 10] [printed {1 2 4 88 1 2 4 8} 10] {1 2 4 8}
} "cap: c_p3_ff without MIM devices is 88.0 fF, not below its total of 88.0 fF"
rejects cap_rejects_missing_netlist {
    set env(SIGNOFF_HEADER) [file join $folder header.spice]
    set env(SIGNOFF_NETLIST) [file join $folder missing.spice]
    set env(SIGNOFF_DIR) $folder
    exec tclsh [file join $root benches cap.tcl] tilco_mimarray_small
} "*netlist*missing.spice does not exist*"
rejects cap_rejects_other_cell {
    cap::params tilco_modesw_sxy
} "cap: tilco_modesw_sxy is not a tilco_mimarray cell"

# netlist copy without MIM devices
case cap_strip_instances {
    cap::without_devices [join {
        ".subckt cell a b c"
        "X0 a b sky130_fd_pr__cap_mim_m3_1 l=2 w=2"
        "Cw0 a b 1e-15"
        "X1 c c sky130_fd_pr__cap_mim_m3_1 l=2 w=2"
        ".ends cell"
    } \n]
} ".subckt cell a b c\nCw0 a b 1e-15\n.ends cell"
case cap_strip_continuation {
    cap::without_devices [join {
        ".subckt cell a b c"
        "R0 a c 1k"
        "+ m=1"
        "X0 a b sky130_fd_pr__cap_mim_m3_1"
        "+ l=2 w=2"
        "Cw0 a b 1e-15"
        ".ends cell"
    } \n]
} ".subckt cell a b c\nR0 a c 1k\n+ m=1\nCw0 a b 1e-15\n.ends cell"
case cap_strip_name_on_continuation {
    cap::without_devices [join {
        "X1 a c"
        "* plates"
        "  + SKY130_FD_PR__CAP_MIM_M3_1 l=2 w=2"
        "Cw0 a c 1e-15"
    } \n]
} "* plates\nCw0 a c 1e-15"
case cap_strip_fixture {
    set text [bench::read_text cap [file join $cases tilco_mimarray_small.spice] netlist]
    set bare [cap::without_devices $text]
    list [llength [regexp -all -inline -line {^X} $text]] \
        [expr {[llength [split $text \n]] - [llength [split $bare \n]]}] \
        [regexp -nocase sky130_fd_pr__cap_mim_m3_1 $bare]
} "60 60 0"
rejects cap_strip_rejects_no_device {
    cap::without_devices ".subckt cell a b\nCw0 a b 1e-15\n.ends cell"
} "cap: the netlist holds no sky130_fd_pr__cap_mim_m3_1 instance"
rejects cap_strip_rejects_dangling {
    cap::without_devices "* cell\n+ l=2 w=2\nX0 a b sky130_fd_pr__cap_mim_m3_1 l=2 w=2"
} "cap: line 2 of the netlist continues no statement ('+ l=2 w=2'), so it would be left dangling"
rejects cap_strip_rejects_spaced_parameter {
    cap::without_devices "X0 a b sky130_fd_pr__cap_mim_m3_1 l = 2 w = 2\nX1 a b sky130_fd_pr__cap_mim_m3_1 l=2 w=2"
} "cap: line 1 of the netlist names sky130_fd_pr__cap_mim_m3_1 but is not an instance that could be removed*"

# a tt header for the committed extraction of the small set, which holds one
# 4 um unit in group 0
proc small_header {} {
    global env folder
    set params [tilco::resolve mimarray small]
    if {[dict get $params unit] != 4 || [lindex [dict get $params groups] 0] != 1} {
        error "the netlist in tests/cases holds one 4 um unit in group 0, small now resolves to\
            unit [dict get $params unit], groups [dict get $params groups]"
    }
    set header [file join $folder header.spice]
    set models [kit_section [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt]
    set channel [open $header w]
    puts $channel [join [concat $models {".temp 27" ".param vdd=1.8"}] \n]
    close $channel
    return $header
}

# The bench's c_p0_ff at tt on the committed extraction of the small set,
# against the model's 2 fF/um2 over (w + 0.15 um)(l + 0.15 um) for its one unit.
# Hand calculation for w = l = 4 um: 2 fF/um2 x 16 um2 = 32 fF of area,
# 0.15 fF/um x 16 um = 2.4 fF of perimeter and 2 fF/um2 x 0.0225 um2 = 0.045 fF
# at the corners, 34.445 fF in all.
case cap_matches_hand_small {
    set figures [cap::measure tilco_mimarray_small [small_header] [file join $cases tilco_mimarray_small.spice] \
        $folder]
    set hand [expr {2.0 * 4 * 4 + 0.15 * 4 * 4 + 2.0 * 0.15 ** 2}]
    set value [dict get $figures c_p0_ff]
    if {abs($value - $hand) > 0.05 * $hand} {
        format "c_p0_ff %.4g fF, hand figure %.4g fF (%+.1f %%)" $value $hand [expr {($value / $hand - 1) * 100}]
    } else {
        set result ok
    }
} ok

# The device part of the same c_p0_ff, the run on the netlist less the run
# without MIM devices, against the same 34.445 fF.
case cap_device_matches_hand_small {
    lassign [cap::runs tilco_mimarray_small [small_header] [file join $cases tilco_mimarray_small.spice] \
        [file join $folder device]] total coupling
    set hand [expr {2.0 * 4 * 4 + 0.15 * 4 * 4 + 2.0 * 0.15 ** 2}]
    set value [expr {[bench::printed cap $total c_p0_ff capacitance] - [bench::printed cap $coupling c_p0_ff capacitance]}]
    if {abs($value - $hand) > 0.01 * $hand} {
        format "device c_p0 %.4g fF, hand figure %.4g fF (%+.2f %%)" $value $hand [expr {($value / $hand - 1) * 100}]
    } else {
        set result ok
    }
} ok
