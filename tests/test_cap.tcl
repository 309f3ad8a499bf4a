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

proc extremes {values ref} {
    set figures [cap::figures [printed $values $ref] {1 2 4 8}]
    format "%.6g %.6g %.6g" [dict get $figures unit_high_ff] [dict get $figures unit_low_ff] \
        [dict get $figures match_pct]
}

# largest and smallest per unit, and the larger departure from the lone unit
case cap_picks_high_p0_low_n3 {
    extremes {10.5 20 40 80 10 20 40 78} 10
} "10.5 9.75 5"
case cap_picks_low_p0_high_n3 {
    extremes {9.75 20 40 80 10 20 40 84} 10
} "10.5 9.75 5"
case cap_match_from_low_side {
    extremes {10.25 20 40 80 10 20 40 76} 10
} "10.25 9.5 5"

# unreadable runs
rejects cap_rejects_garbled_line {
    cap::figures [string map {"c_p2_ff = 4.000000e+01" "c_p2_ff = 4.0e+0x"} \
        [printed {10 20 40 80 10 20 40 80} 10]] {1 2 4 8}
} "*c_p2_ff is '4.0e+0x', not a positive capacitance*"
rejects cap_rejects_zero {
    cap::figures [printed {10 20 40 80 10 0 40 80} 10] {1 2 4 8}
} "*c_n1_ff is '0.000000e+00', not a positive capacitance*"
rejects cap_rejects_missing_line {
    cap::figures [string map {"ref_ff = 1.000000e+01\n" ""} [printed {10 20 40 80 10 20 40 80} 10]] {1 2 4 8}
} "*ref_ff was printed 0 times*"
rejects cap_rejects_missing_netlist {
    set env(SIGNOFF_HEADER) [file join $folder header.spice]
    set env(SIGNOFF_NETLIST) [file join $folder missing.spice]
    set env(SIGNOFF_DIR) $folder
    exec tclsh [file join $root benches cap.tcl] tilco_mimarray_small
} "*netlist*missing.spice does not exist*"
rejects cap_rejects_other_cell {
    cap::params tilco_modesw_sxy
} "cap: tilco_modesw_sxy is not a tilco_mimarray cell"

# The bench's c_p0_ff at tt on the committed extraction of the small set,
# against the model's 2 fF/um2 over (w + 0.15 um)(l + 0.15 um) for its one unit.
# Hand calculation for w = l = 2 um: 2 fF/um2 x 4 um2 = 8 fF of area,
# 0.15 fF/um x 8 um = 1.2 fF of perimeter and 2 fF/um2 x 0.0225 um2 = 0.045 fF
# at the corners, 9.245 fF in all.
case cap_matches_hand_small {
    set params [tilco::resolve mimarray small]
    if {[dict get $params unit] != 2 || [lindex [dict get $params groups] 0] != 1} {
        error "the netlist in tests/cases holds one 2 um unit in group 0, small now resolves to\
            unit [dict get $params unit], groups [dict get $params groups]"
    }
    set header [file join $folder header.spice]
    set models [kit_section [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt]
    set channel [open $header w]
    puts $channel [join [concat $models {".temp 27" ".param vdd=1.8"}] \n]
    close $channel

    set figures [cap::measure tilco_mimarray_small $header [file join $cases tilco_mimarray_small.spice] $folder]
    set hand [expr {2.0 * 2 * 2 + 0.15 * 4 * 2 + 2.0 * 0.15 ** 2}]
    set value [dict get $figures c_p0_ff]
    if {abs($value - $hand) > 0.05 * $hand} {
        format "c_p0_ff %.4g fF, hand figure %.4g fF (%+.1f %%)" $value $hand [expr {($value / $hand - 1) * 100}]
    } else {
        set result ok
    }
} ok
