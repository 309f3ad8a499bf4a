source [file join [file dirname [info script]] lib.tcl]
source [file join $root benches ron.tcl]
package require tilco

set cases [file join $root tests cases]
set build [expr {[info exists env(TILCO_BUILD)] ? $env(TILCO_BUILD) : [file join $root build]}]
set folder [file join $build tests ron]
file delete -force $folder
file mkdir $folder

set run {
    ron_p = 3.0
    ron_n = 5.0
    coff_d_p = 3.0e-13
    coff_d_n = 2.0e-13
    coff_s_p = 4.0e-13
    coff_s_n = 5.0e-13
}
set swapped [string map {"ron_p = 3.0" "ron_p = 5.0" "ron_n = 5.0" "ron_n = 3.0" 3.0e-13 2.0e-13 2.0e-13 3.0e-13 \
    4.0e-13 5.0e-13 5.0e-13 4.0e-13} $run]

# larger of the two sides, drain and source apart
case ron_picks_n_larger {dict get [ron::figures $run] ron_ohm} 5.0
case ron_picks_p_larger {dict get [ron::figures $swapped] ron_ohm} 5.0
case coff_picks_p_larger {dict get [ron::figures $run] coff_d_ff} 300.0
case coff_picks_n_larger {dict get [ron::figures $swapped] coff_d_ff} 300.0
case coff_source_picks_n_larger {dict get [ron::figures $run] coff_s_ff} 500.0
case coff_source_picks_p_larger {dict get [ron::figures $swapped] coff_s_ff} 500.0

# unreadable runs
rejects ron_rejects_garbled_line {
    ron::figures "ron_p = 3.0e+0x\nron_n = 3.000000e+00\n"
} "*ron_p is '3.0e+0x', not a positive resistance*"
rejects ron_rejects_missing_line {
    ron::figures "ron_p = 3.000000e+00\n"
} "*ron_n was printed 0 times*"
rejects coff_rejects_garbled_line {
    ron::figures [string map {3.0e-13 3.0e-1x} $run]
} "*coff_d_p is '3.0e-1x', not a positive capacitance*"
rejects coff_rejects_missing_line {
    ron::figures [string map {"coff_s_n = 5.0e-13" ""} $run]
} "*coff_s_n was printed 0 times*"
rejects coff_rejects_negative {
    ron::figures [string map {4.0e-13 -4.0e-13} $run]
} "*coff_s_p is '-4.0e-13', not a positive capacitance*"
rejects ron_rejects_missing_netlist {
    set env(SIGNOFF_HEADER) [file join $folder header.spice]
    set env(SIGNOFF_NETLIST) [file join $folder missing.spice]
    set env(SIGNOFF_DIR) $folder
    exec tclsh [file join $root benches ron.tcl] tilco_modesw_sxy
} "*netlist*missing.spice does not exist*"

# a deck without the off capacitance, and the figures it gives
case ron_deck_without_capacitance {
    set deck [ron::deck tilco_modesw_sxy [file join $cases nfet_gds.sp] [file join $cases tilco_modesw_sxy.spice] 0]
    list [regexp {ac lin} $deck] [dict keys [ron::figures "ron_p = 3.0\nron_n = 5.0\n" 0]]
} {0 {ron_p_ohm ron_n_ohm ron_ohm}}

# the two decks below are drawn for the width of sxy
set width [dict get [tilco::resolve modesw sxy] w]
set header [file join $folder header.spice]
set models [kit_section [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt]
set channel [open $header w]
puts $channel [join [concat $models {".temp 27" ".param vdd=1.8"}] \n]
close $channel
file copy -force [file join $cases nfet_gds.sp] [file join $cases nfet_coff.sp] $folder

proc ngspice_show {deck names} {
    set text [exec ngspice -b $deck 2>@1]
    if {[set found [bench::errors $text]] ne {}} {
        error "[file tail $deck] reported '[lindex $found 0]'"
    }
    set values {}
    foreach name $names {
        if {![regexp -line "^\\s*$name\\s+(\\S+)\\s*\$" $text -> value]} {
            error "[file tail $deck] printed no $name"
        }
        dict set values $name $value
    }
    return $values
}

# ok when every named figure is within the tolerance of the estimate
proc within {name figures names estimate tolerance unit} {
    set result ok
    foreach figure $names {
        set value [dict get $figures $figure]
        if {abs($value - $estimate) > $tolerance * $estimate} {
            set result [format "%s %.4g %s, estimate %.4g %s" $figure $value $unit $estimate $unit]
        }
    }
    puts [format "%s: bench %.4g %s, estimate %.4g %s" $name [dict get $figures [lindex $names 0]] $unit $estimate $unit]
    return $result
}

# The bench's figure for sxy at tt against 1/gds of one schematic device from
# .op. The kit's nfet_01v8 subcircuit puts rsh * 0.14 / w of diffusion in
# series at the drain and at the source, outside the BSIM4 core that gds
# describes, so both are added to the estimate.
# Hand calculation: 1063 ohm um / 400 um = 2.7 ohm at ss; 761 / 400 = 1.9 ohm at tt.
case ron_matches_gds_sxy {
    if {$width != 400} {
        error "the decks in tests/cases are drawn for w 400, sxy now resolves to $width"
    }
    set figures [ron::measure tilco_modesw_sxy $header [file join $cases tilco_modesw_sxy.spice] [file join $folder gds]]
    set op [ngspice_show [file join $folder nfet_gds.sp] {gds rsh}]
    set estimate [expr {1.0 / [dict get $op gds] + 2 * [dict get $op rsh] * 0.14 / $width}]

    within ron_matches_gds_sxy $figures {ron_p_ohm ron_n_ohm} $estimate 0.1 ohm
} ok

# The bench's off capacitance of each drain of sxy at tt against the sum of
# the capacitances that .op gives for one schematic device with its gate at
# 0 V: intrinsic drain (cdd), drain junction (capbd) and gate-drain overlap
# (cgdo). Hand figure: about 0.49 fF per um, 195 fF for 400 um.
case coff_matches_op_sxy {
    if {$width != 400} {
        error "the decks in tests/cases are drawn for w 400, sxy now resolves to $width"
    }
    set figures [ron::measure tilco_modesw_sxy $header [file join $cases tilco_modesw_sxy.spice] [file join $folder coff]]
    set op [ngspice_show [file join $folder nfet_coff.sp] {cdd capbd cgdo}]
    set estimate [expr {([dict get $op cdd] + [dict get $op capbd] + [dict get $op cgdo]) * 1e15}]

    within coff_matches_op_sxy $figures {coff_d_p_ff coff_d_n_ff} $estimate 0.05 fF
} ok

# larger of drain and source, both orders
case coff_picks_source_larger {dict get [ron::figures $run] coff_ff} 500.0
case coff_picks_drain_larger {
    dict get [ron::figures [string map {coff_d_ coff_s_ coff_s_ coff_d_} $run]] coff_ff
} 500.0

# isolated wells: the gate and body feeds and the deep n-well take their own
# sources, and every port must be there
set empty [file join $folder empty.spice]
bench::write_text $empty "* linear parts need no models\n"
case ron_deck_isolated_bias {
    set deck [ron::deck modesw_iso_linear $empty [file join $cases modesw_iso_linear.spice]]
    lmap line {"vg vg 0 1.8" "vb vb 0 0" "vw w 0 1.8" "vsub b 0 0" "vg g 0 1.8"} {expr {$line in [split $deck \n]}}
} {1 1 1 1 0}
rejects ron_rejects_missing_isolated_port {
    ron::deck modesw_iso_missing $empty [file join $cases modesw_iso_missing.spice]
} "ron: the .subckt modesw_iso_missing has no port vb (it has: d_p s_p d_n s_n vg w b)"
rejects ron_rejects_missing_subckt {
    ron::deck modesw_iso_linear $empty [file join $cases modesw_iso_missing.spice]
} "ron: the netlist has no .subckt modesw_iso_linear"

# The linear stand-in against the series formula: from d_p, with every other
# port at AC ground, cds + cgd in series with cgs, and cdb in series with
# csb + cwell, each inner node tied through 100 kohm; from s_p the same with
# the roles turned round. Hand figures, ideal ties: 100 + 400 * 600 / 1000 +
# 800 * 1100 / 1900 = 803.16 fF and 100 + 600 * 400 / 1000 + 1000 * 900 /
# 1900 = 813.68 fF; the 100 kohm ties move them by less than 0.01 %.
proc series {omega ca cb} {
    set g 1e-5
    set ya [expr {$omega * $ca}]
    set yb_re $g
    set yb_im [expr {$omega * $cb}]
    # ya * yb / (ya + yb) with ya purely imaginary
    set den [expr {$yb_re * $yb_re + ($ya + $yb_im) * ($ya + $yb_im)}]
    set num_re [expr {-$ya * $yb_im}]
    set num_im [expr {$ya * $yb_re}]
    return [expr {($num_im * $yb_re - $num_re * ($ya + $yb_im)) / $den / $omega}]
}
set omega [expr {2 * acos(-1) * 2.6e9}]
set fF 1e-15
set hand_d [expr {(100 * $fF + [series $omega [expr {400 * $fF}] [expr {600 * $fF}]] \
    + [series $omega [expr {800 * $fF}] [expr {1100 * $fF}]]) / $fF}]
set hand_s [expr {(100 * $fF + [series $omega [expr {600 * $fF}] [expr {400 * $fF}]] \
    + [series $omega [expr {1000 * $fF}] [expr {900 * $fF}]]) / $fF}]
puts [format "isolated stand-in by hand: drain %.3f fF, source %.3f fF" $hand_d $hand_s]
if {[catch {ron::measure modesw_iso_linear $empty [file join $cases modesw_iso_linear.spice] [file join $folder isolated]} linear]} {
    set linear [dict create error $linear]
}
proc linear {name} {
    if {[dict exists $::linear error]} {
        error [dict get $::linear error]
    }
    return [dict get $::linear $name]
}
case ron_isolated_linear {format %.4f [linear ron_ohm]} 2.0000
case coff_isolated_linear_drain {
    linear coff_d_p_ff
    within coff_isolated_linear_drain $linear {coff_d_p_ff coff_d_n_ff} $hand_d 0.001 fF
} ok
case coff_isolated_linear_source {
    linear coff_s_p_ff
    within coff_isolated_linear_source $linear {coff_s_p_ff coff_s_n_ff} $hand_s 0.001 fF
} ok
case coff_isolated_linear_larger {format %.2f [linear coff_ff]} [format %.2f $hand_s]
