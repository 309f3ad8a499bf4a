source [file join [file dirname [info script]] lib.tcl]
source [file join $root benches isolated.tcl]
package require tilco

set cases [file join $root tests cases]
set build [expr {[info exists env(TILCO_BUILD)] ? $env(TILCO_BUILD) : [file join $root build]}]
set folder [file join $build tests isolated]
file delete -force $folder
file mkdir $folder

# complex numbers as {re im}
proc cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

# admittance of a capacitor ca from the port to a node that has cb and a
# conductance g to ground
proc branch {omega ca cb g} {
    set ya [list 0 [expr {$omega * $ca}]]
    set yb [list $g [expr {$omega * $cb}]]
    cdiv [cmul $ya $yb] [cadd $ya $yb]
}

# The linear device of tests/cases/isolated_linear.sp, two fingers, 10 um:
# caps in fF for both fingers, ties of 2 x 100 ohm, a well of 100 um2.
set linear [dict create fingers 2 w 10.0 area 100.0 perimeter 40.0]
set parts [dict create finger isolated_device well isolated_well well_model {} \
    segment "isolated_resistor w=1 l=0.1" segments 2]
set fF 1e-15
set cgd [expr {400 * $fF}]
set cgs [expr {600 * $fF}]
set cdb [expr {800 * $fF}]
set csb [expr {1000 * $fF}]
set cds [expr {200 * $fF}]
set cwell [expr {100 * $fF}]
set tie [expr {1 / 200.0}]
set leak [expr {2 / 1e6}]

proc port {frequency tie} {
    global cgd cgs cdb csb cds cwell leak
    set omega [expr {2 * acos(-1) * $frequency}]
    set y [list $leak [expr {$omega * $cds}]]
    set y [cadd $y [branch $omega $cgd $cgs $tie]]
    set y [cadd $y [branch $omega $cdb [expr {$csb + $cwell}] $tie]]
    return [list [lindex $y 0] [expr {[lindex $y 1] / $omega}]]
}

# Hand figures: plain 1400 fF; series limit 200 + 400 * 600 / 1000
# + 800 * 1100 / 1900 = 903.16 fF; on-resistance 250 || 500000 ohm.
set plain_ff_per_um 140.0
set ideal_ff_per_um [expr {(200 + 400 * 600 / 1000.0 + 800 * 1100 / 1900.0) / 10}]
set ron_ohm_um [expr {10 * 1 / (1 / 250.0 + 1 / 5e5)}]
lassign [port 2.6e9 $tie] gp_2g6 c_2g6
lassign [port 1.6e9 $tie] gp_1g6 c_1g6
set isolated_ff_per_um [expr {$c_2g6 / $fF / 10}]
set kept [expr {100 * (1400 * $fF - $c_1g6) / (1400 * $fF - $ideal_ff_per_um * 10 * $fF)}]

if {[catch {
    set header [file join $cases isolated_linear.sp]
    set log [bench::simulate isolated [isolated::deck $header $linear $parts] [file join $folder linear] isolated]
    set figures [isolated::figures $log [dict get $linear w]]
} message]} {
    set log {}
    set figures [dict create error $message]
}
proc figure {name} {
    if {[dict exists $::figures error]} {
        error [dict get $::figures error]
    }
    return [dict get $::figures $name]
}
puts "linear: isolated [format %.3f $isolated_ff_per_um] fF/um, series limit [format %.3f $ideal_ff_per_um] fF/um, kept [format %.3f $kept] %"

# the linear deck against the hand figures
case isolated_linear_ron {near [figure ron_plain_ohm_um] $ron_ohm_um 0.01} ok
case isolated_linear_ron_isolated {near [figure ron_isolated_ohm_um] $ron_ohm_um 0.01} ok
case isolated_linear_coff_plain {near [figure coff_plain_ff_per_um] $plain_ff_per_um 0.01} ok
case isolated_linear_coff_series {near [figure coff_ideal_ff_per_um] $ideal_ff_per_um 0.01} ok
case isolated_linear_coff_tied {near [figure coff_isolated_ff_per_um] $isolated_ff_per_um 0.01} ok
case isolated_linear_coff_sourced {near [figure coff_sourced_ff_per_um] $isolated_ff_per_um 0.01} ok
case isolated_linear_kept {near [figure series_kept_1g6_pct] $kept 0.01} ok
case isolated_linear_rp_plain {near [figure rp_plain_2g6_kohm] 500.0 0.01} ok
case isolated_linear_rp {near [figure rp_isolated_2g6_kohm] [expr {1e-3 / $gp_2g6}] 0.01} ok
case isolated_linear_rp_low {near [figure rp_isolated_1g6_kohm] [expr {1e-3 / $gp_1g6}] 0.01} ok
case isolated_linear_resistor_cap {near [figure resistor_cap_ff] 0.004 0.01} ok
case isolated_linear_well_cap {near [figure well_cap_ff] 100.0 0.01} ok
case isolated_linear_reduction {
    near [figure reduction_pct] [expr {100 * (1 - $isolated_ff_per_um / $plain_ff_per_um)}] 0.01
} ok

# equal on-resistance: the width goes with the on-resistance per um
case isolated_reduction_formula {format %.3f [isolated::reduction 1000 0.6 900 0.4]} 40.000
case isolated_reduction_formula_swapped {format %.3f [isolated::reduction 900 0.4 1000 0.6]} -66.667

# least over the corners, both orders
case isolated_least_ss {isolated::least {tt {r 3.0} ss {r 2.0}} r} 2.0
case isolated_least_tt {isolated::least {tt {r 2.0} ss {r 3.0}} r} 2.0

# a body must sit within 50 mV of its tie
proc body_log {value} {
    regsub -line {^body_off_isolated = .*$} $::log "body_off_isolated = $value" text
    return $text
}
case isolated_body_inside {
    dict get [isolated::figures [body_log 0.049] 10.0] coff_plain_ff_per_um
} 14*
rejects isolated_body_past {
    isolated::figures [body_log 0.051] 10.0
} "*body of isolated sits at 0.051 V with the gate off*"
rejects isolated_body_sourced_past {
    regsub -line {^body_on_sourced = .*$} $log "body_on_sourced = 0.249" text
    isolated::figures $text 10.0
} "*body of sourced sits at 0.249 V with the gate on*"

# unreadable logs
rejects isolated_rejects_garbled {
    regsub -line {^coff_isolated_2g6 = (\S+)$} $log {coff_isolated_2g6 = \1x} text
    isolated::figures $text 10.0
} "*coff_isolated_2g6 is '*x', not a positive capacitance*"
rejects isolated_rejects_missing {
    regsub -line {^ron_plain = .*$} $log {} text
    isolated::figures $text 10.0
} "*ron_plain was printed 0 times*"
rejects isolated_rejects_missing_well {
    regsub -line {^cwell = .*$} $log {} text
    isolated::figures $text 10.0
} "*cwell was printed 0 times*"
rejects isolated_rejects_negative_loss {
    regsub -line {^gp_plain_1g6 = .*$} $log {gp_plain_1g6 = -1e-6} text
    isolated::figures $text 10.0
} "*gp_plain_1g6 is '-1e-6', not a positive conductance*"
rejects isolated_rejects_missing_header {
    bench::simulate isolated [isolated::deck [file join $folder none.spice] $linear $parts] [file join $folder none] isolated
} "isolated: ngspice*"
rejects isolated_unknown_corner {isolated::measure fast $folder} "isolated: no corner fast (corners: tt, ss, ff)"
rejects isolated_usage {isolated::main {a b}} "usage: *"

# The p-well and finger of tilco_modesw_sz against its drawing: diffusion
# 17.89 x 55.12 um (GDS), and ad 0.725, pd 5.29 per finger as Magic extracts.
case isolated_pwell {
    set device [isolated::device [tilco::resolve modesw sz]]
    format "%.2f %.2f %.2f %.2f" {*}[dict get $device diffusion] [dict get $device area] [dict get $device perimeter]
} "17.89 55.12 1294.14 162.02"
case isolated_finger {
    isolated::finger [isolated::device [tilco::resolve modesw sz]]
} "sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 pd=5.29 as=0.725 ps=5.29"

# The kit at tt against the models' own formulas. The p-well at 1.8 V reverse:
# cj 0.3824 fF/um2, pb 0.58758, mj 0.33982 over 1294.14 um2 and cjsw
# 0.3743 fF/um, php 0.5348, mjsw 0.23357 over 162.02 um, 350 fF. One resistor
# of 4 segments of 24.12 um: poly over field 0.106 fF/um2 over weff 0.32615
# and l + 2.08 um, 3.62 fF.
if {[catch {isolated::measure tt [file join $folder kit]} message]} {
    set kit [dict create error $message]
} else {
    set kit $message
}
proc kit {name} {
    if {[dict exists $::kit error]} {
        error [dict get $::kit error]
    }
    return [dict get $::kit $name]
}
case isolated_kit_well_cap {
    set area [expr {0.3824 * 1294.14 / pow(1 + 1.8 / 0.58758, 0.33982)}]
    set edge [expr {0.3743 * 162.02 / pow(1 + 1.8 / 0.5348, 0.23357)}]
    near [kit well_cap_ff] [expr {$area + $edge}] 0.02
} ok
case isolated_kit_resistor_cap {
    near [kit resistor_cap_ff] [expr {4 * (24.12 + 2.08) * (0.35 - 0.001 - 0.0672 * (0.69 - 0.35)) * 0.106}] 0.01
} ok
case isolated_kit_reduction {
    set ron [kit ron_plain_ohm_um]
    near [kit reduction_pct] [isolated::reduction $ron [kit coff_plain_ff_per_um] [kit ron_isolated_ohm_um] \
        [kit coff_isolated_ff_per_um]] 1e-9
} ok

# the wiring shares, 456 ohm um and 0.475 fF/um, on both sides of the
# sourced variant, whose on-resistance differs from the plain one
case isolated_kit_reduction_wired {
    set plain [expr {([kit ron_plain_ohm_um] + 456) * ([kit coff_plain_ff_per_um] + 0.475)}]
    set sourced [expr {([kit ron_sourced_ohm_um] + 456) * ([kit coff_sourced_ff_per_um] + 0.475)}]
    near [kit reduction_sourced_wired_pct] [expr {100 * (1 - $sourced / $plain)}] 1e-9
} ok

# at the tank level of 0.3 V the gate drive falls by 0.3 V against sign-off's
# bias, and a body tied to the source takes the body effect away
case isolated_kit_tank_level {
    list [expr {[kit ron_plain_ohm_um] > 1.1 * [kit ron_signoff_ohm_um]}] \
        [expr {[kit ron_sourced_ohm_um] < 0.98 * [kit ron_plain_ohm_um]}] \
        [expr {abs([kit ron_isolated_ohm_um] - [kit ron_plain_ohm_um]) < 1e-3 * [kit ron_plain_ohm_um]}]
} {1 1 1}
