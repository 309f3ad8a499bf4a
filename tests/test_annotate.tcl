source [file join [file dirname [info script]] lib.tcl]
source [file join $root benches spiral.tcl]

set cases [file join $root tests cases]
set build [expr {[info exists env(TILCO_BUILD)] ? $env(TILCO_BUILD) : [file join $root build]}]
set folder [file join $build tests annotate]
file delete -force $folder
file mkdir $folder
set combined [file join $env(PDK_ROOT) sky130A libs.tech combined]

proc read_case {name} {
    return [bench::read_text annotate [file join $::cases $name] case]
}

# numbers and node names
case annotate_value_plain {annotate::value 26 test} 26.0
case annotate_value_suffix {annotate::value 1.018k test} 1018.0
case annotate_value_meg {annotate::value 2meg test} 2000000.0
rejects annotate_value_garbled {annotate::value 1.0x test} "annotate: test: '1.0x' is not a number"
case annotate_body_whole {annotate::body_points net_n7_78_m4} {metal4 {{-7 78}}}
case annotate_body_negative_second {annotate::body_points net_7_n76_m5} {metal5 {{7 -76}}}
case annotate_body_decimals {
    lsearch -exact [lindex [annotate::body_points net_12_405_n21_72_m5] 1] {12.405 -21.72}
} {[0-9]*}
case annotate_body_not_metal {annotate::body_points net_1_1_m3} {}

# one straight segment between two square pads, worked by hand
set segment_geometry [annotate::parse_geometry [read_case spiral_segment.geo]]
set segment [annotate::netlist [read_case spiral_segment.spice] $segment_geometry 2.6e9 s]

# each pad adds half its length, so 110 um, times the skin factor 1.381778
# of met5 at 2.6 GHz
case annotate_segment_length {
    regexp -line {^R0 a R0_l sky130_fd_pr__res_generic_m5 w=10 l=(\S+)$} $segment -> length
    near $length [expr {110 * 1.381778}] 1e-5
} ok

# Greenhouse's bar of 110 um, w 10 um, t 1.26 um: 2e-7 * 110e-6 *
# (ln(220 / 11.26) + 0.50049 + 11.26 / 330) = 7.71536e-11 H
case annotate_segment_inductance {
    regexp -line {^LR0 R0_l b (\S+)$} $segment -> inductance
    near $inductance 7.71536e-11 1e-5
} ok

# body to the substrate s, half at each end through 2 rho ln(2 l / w) /
# (pi l) = 2e5 ln(20) / (100 pi) = 1907.14 ohm; the pad capacitor stays
case annotate_segment_oxide {
    list [regexp -all -line {^CoxideR0_[12] [ab] R0_oxide[12] 1\.000000e-14$} $segment] \
        [regexp -all -line {^RsubstrateR0_[12] R0_oxide[12] s 1907\.14\d*$} $segment] \
        [regexp -all -line {^Csplit\d+ a s 1\.000000e-15$} $segment] \
        [regexp -all -line {^Rfloat} $segment]
} {2 2 1 0}

# The annotated segment at ss and 125 C against the kit's own device of the
# same length, both simulated: the skin factor is the only difference, and the
# temperature coefficient of the kit stays (design review R4).
proc segment_resistance {corner temperature} {
    set header [file join $::folder header_$corner.spice]
    bench::write_text $header [join [concat [kit_section [file join $::combined sky130.lib.spice] $corner] \
        [list ".temp $temperature"]] \n]\n
    set netlist [file join $::folder segment.spice]
    bench::write_text $netlist $::segment
    set deck [join [list "* annotated segment against the kit's device" ".include \"$header\"" \
        ".include \"$netlist\"" "x1 a 0 0 segment" "i1 0 a dc 1m" \
        "r2 c 0 sky130_fd_pr__res_generic_m5 w=10 l=110" "i2 0 c dc 1m" \
        .control "set num_threads=1" "set numdgt=10" op "let annotated = v(a) / 1m" "let kit = v(c) / 1m" \
        "print annotated kit" .endc .end] \n]\n
    set log [bench::simulate annotate $deck $::folder segment_$corner]
    return [list [bench::printed annotate $log annotated] [bench::printed annotate $log kit]]
}

if {[catch {segment_resistance ss 125} hot]} {
    set hot [list error $hot]
}
if {[catch {segment_resistance tt 27} cool]} {
    set cool [list error $cool]
}
case annotate_segment_kit_resistance_125c {
    lassign $hot annotated kit
    near [expr {$annotated / 1.381778}] $kit 0.01
} ok
case annotate_segment_follows_kit_temperature {
    near [expr {[lindex $hot 0] / [lindex $cool 0]}] [expr {[lindex $hot 1] / [lindex $cool 1]}] 0.01
} ok

# A met5 segment over its met4 twin. The 1 pF between the two bodies joins
# matching ends and is dropped; the met5 body's 4 fF to a is split as before
# (half to b). The twins couple through Greenhouse's self terms of 110 um bars,
# 77.1536 pH (met5) and 77.9521 pH (met4, w + t = 10.845 um), and the strips'
# mean distance of 3.35463 um (test inductance_stacked_gmd_hand):
# 2e-13 * (110 asinh(110 / 3.35463) - 110.051141 + 3.35463) = 70.6981 pH, so
# k = 70.6981 / sqrt(77.1536 * 77.9521) = 0.911624.
set twin [annotate::netlist [read_case spiral_twin.spice] [annotate::parse_geometry [read_case spiral_twin.geo]] 2.6e9 s]
case annotate_twin_body_capacitance_dropped {
    list [regexp -all -line {^Csplit\d+ (a b|b a) } $twin] [regexp -all -line {^Csplit\d+ b a 2\.000000e-15$} $twin] \
        [regexp -all -line {^CoxideR1_[12] [ab] R1_oxide[12] 1\.000000e-14$} $twin]
} {1 1 2}
case annotate_twin_coupling_hand {
    regexp -line {^KR0_R1 LR0 LR1 (\S+)$} $twin -> k
    near $k 0.911624 1e-5
} ok
case annotate_twin_other_body_kept {
    set text [string map {"C2 net_0_0_m5 net_0_0_m4 1e-12" "C2 net_0_0_m4 a 1e-12"} [read_case spiral_twin.spice]]
    set other [annotate::netlist $text [annotate::parse_geometry [read_case spiral_twin.geo]] 2.6e9 s]
    regexp -all -line {^Csplit\d+ b a 5\.000000e-13$} $other
} 1

# One shielded segment: its 20 fF body ends on the shield s, 10 fF at each end
# with no substrate resistor. Driven at a at 2.6 GHz with s grounded and b
# left open (1 Tohm to ground), the capacitors carry the current: a sees its
# 1 fF pad and 10 fF in parallel with R + jwL in series with the 10 fF at b
# (and the 1 Tohm tie beside it).
# Unshielded, each 10 fF goes through 1907.14 ohm to s. Both are worked by
# hand with L = 77.1536 pH and R from the kit's device of the scaled length (a
# second simulation, at dc), and each Q is held within 0.5 %; the two differ
# by four orders of magnitude (Q near -30000 and -3.4).
set shielded [annotate::netlist [read_case spiral_segment.spice] $segment_geometry 2.6e9 s {} 1]
case annotate_shield_oxide_direct {
    list [regexp -all -line {^CoxideR0_[12] [ab] s 1\.000000e-14$} $shielded] [regexp -all -line {^Rsubstrate} $shielded]
} {2 0}
rejects annotate_shield_garbled {annotate::netlist [read_case spiral_segment.spice] $segment_geometry 2.6e9 s {} yes} \
    "annotate: shield must be 0 or 1, not 'yes'"

proc segment_q {text} {
    set header [file join $::folder header_tt.spice]
    set netlist [file join $::folder shield_segment.spice]
    bench::write_text $netlist $text
    set length [expr {110 * 1.381778}]
    set deck [join [list "* one segment against a hand calculation" ".include \"$header\"" ".include \"$netlist\"" \
        "x1 a b 0 segment" "rtie b 0 1e12" "i1 0 a dc 0 ac 1" "r2 c 0 sky130_fd_pr__res_generic_m5 w=10 l=$length" "i2 0 c dc 1m" \
        .control "set num_threads=1" "set numdgt=10" op "let r = v(c) / 1m" "print r" \
        "ac lin 1 2.6e9 2.6e9" "let q = imag(v(a)) / real(v(a))" "print q" .endc .end] \n]\n
    set log [bench::simulate annotate $deck $::folder shield_segment]
    return [list [bench::printed annotate $log r] [bench::printed annotate $log q]]
}
# complex numbers as {re im}
proc c_add {a b} {list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]}
proc c_inv {a} {
    lassign $a x y
    set d [expr {$x * $x + $y * $y}]
    list [expr {$x / $d}] [expr {-$y / $d}]
}
proc hand_q {resistance shield} {
    set w [expr {2 * acos(-1) * 2.6e9}]
    set l 7.71536e-11
    set oxide [list 0 [expr {-1 / ($w * 1e-14)}]]
    if {!$shield} {
        set oxide [c_add $oxide {1907.14 0}]
    }
    set far [c_inv [c_add [c_inv $oxide] {1e-12 0}]]
    set branch [c_add [list $resistance [expr {$w * $l}]] $far]
    set y [c_add [c_add [list 0 [expr {$w * 1e-15}]] [c_inv $oxide]] [c_inv $branch]]
    lassign [c_inv $y] re im
    return [expr {$im / $re}]
}
# segment_q reads the tt header that segment_resistance wrote above
if {[catch {
    list [segment_q $shielded] [segment_q $segment]
} shield_runs]} {
    set shield_runs [list [list error $shield_runs] {}]
}
case annotate_shield_segment_q_hand {
    lassign [lindex $shield_runs 0] resistance q
    near $q [hand_q $resistance 1] 0.005
} ok
case annotate_unshielded_segment_q_hand {
    lassign [lindex $shield_runs 1] resistance q
    near $q [hand_q $resistance 0] 0.005
} ok

# refusals
set plain_text [read_case tilco_spiral_plain.spice]
set gds [file join $build gds tilco_spiral_plain.gds]
if {[catch {annotate::geometry $gds tilco_spiral_plain} plain_geometry]} {
    set plain_geometry [dict create nodes {} wires {}]
}
rejects annotate_garbled_line {
    annotate::netlist [regsub -line {^R0 .*$} $plain_text "R0 x1_x1b_p"] $plain_geometry 2.6e9
} "annotate: line * of the netlist is garbled*"
rejects annotate_garbled_width {
    annotate::netlist [string map {"w=10 l=26" "w=ten l=26"} $plain_text] $plain_geometry 2.6e9
} "annotate: line * of the netlist: 'ten' is not a number"
rejects annotate_no_segment {
    annotate::netlist [regsub -all -line {^R\d+ .*$} $plain_text ""] $plain_geometry 2.6e9
} "annotate: the netlist holds no metal resistor of a spiral or route segment"
rejects annotate_unknown_segment {
    annotate::netlist [regsub {l=534} $plain_text {l=540}] $plain_geometry 2.6e9
} "annotate: segment R5 * matches no wire of the layout"
rejects annotate_body_on_no_wire {
    annotate::netlist [string map {".ends" "Rfloat9 net_500_500_m5 0 1e15\n.ends"} $plain_text] $plain_geometry 2.6e9
} "annotate: the floating node net_500_500_m5 lies on 0 wires of the layout, not one"

# net_124_5_217_m5 reads as (124.5, 217) on the top leg W1 and as
# (124, 5.217) on the edge of the side W2; net_114_0_m5 lies on W2 alone and
# settles it, in either order of the names
set crossing [annotate::parse_geometry [join {
    {wire W1 layer metal5 width 20 length 185 ends {N1 N2} points {{32 217} {217 217}}}
    {wire W2 layer metal5 width 20 length 228 ends {N3 N4} points {{114 -114} {114 114}}}
} \n]]
case annotate_body_settled {
    lsort -stride 2 [annotate::body_wires {net_124_5_217_m5 net_114_0_m5} $crossing]
} {net_114_0_m5 W2 net_124_5_217_m5 W1}
case annotate_body_settled_reversed {
    lsort -stride 2 [annotate::body_wires {net_114_0_m5 net_124_5_217_m5} $crossing]
} {net_114_0_m5 W2 net_124_5_217_m5 W1}
rejects annotate_body_unsettled {annotate::body_wires {net_124_5_217_m5} $crossing} \
    "annotate: the floating node net_124_5_217_m5 lies on 2 wires of the layout, not one"
rejects annotate_frequency_zero {annotate::netlist $plain_text $plain_geometry 0} \
    "annotate: the frequency must be a positive number in Hz, not '0'"
rejects annotate_geometry_garbled {annotate::parse_geometry "wire W1 layer"} \
    "annotate: line 1 of the geometry is not a record*"
rejects annotate_geometry_no_wire {annotate::parse_geometry "node N1 label a box {0 0 1 1}"} \
    "annotate: the geometry holds no wire"
rejects annotate_geometry_missing_gds {annotate::geometry [file join $folder missing.gds] tilco_spiral_plain} \
    "annotate: cannot read the geometry of tilco_spiral_plain from *"

# every segment of the committed plain extraction finds its wire, and its
# nine bodies go
case annotate_plain_matched {
    set text [annotate::netlist $plain_text $plain_geometry 2.6e9]
    list [regexp -all -line {^R\d+ \S+ R\d+_l sky130_fd_pr__res_generic_m[45] } $text] \
        [regexp -all -line {^LR\d+ } $text] [regexp -all -line {^KR\d+_R\d+ } $text] \
        [regexp -all -line {^Rfloat} $text]
} {9 9 36 0}

# The bench on the committed plain extraction at tt. Its inductance at 1.6 GHz
# is held against Mohan's current-sheet expression for a square spiral of 3
# turns, 200 um outside and 200 - 2 (3 * 10 + 2 * 2) = 132 um inside.
set header [file join $folder header_tt.spice]
set env(TILCO_BUILD) $build
if {[catch {spiral::measure tilco_spiral_plain $header [file join $cases tilco_spiral_plain.spice] \
        [file join $folder bench]} measured]} {
    set measured [dict create error $measured]
}

proc figure {name} {
    if {[dict exists $::measured error]} {
        error [dict get $::measured error]
    }
    return [dict get $::measured $name]
}

case spiral_plain_matches_mohan {
    near [expr {[figure l_a_1g6_nh] * 1e-9}] [inductance::mohan square 3 200 132] 0.05
} ok

# Q at 1.6 GHz against omega L over the kit's sheet resistance worked by hand
# with the skin factor: met5 1944 um (1874 um of segments and 70 um of pads)
# over 9.91 um, met4 72 um over 9.975 um. The substrate and the capacitance
# take the rest, under 10 %.
case spiral_plain_q_by_hand {
    set resistance [expr {0.0275 * 1944 / 9.91 * [inductance::skin_factor 1.26 1.6e9 0.0275] \
        + 0.046 * 72 / 9.975 * [inductance::skin_factor 0.845 1.6e9 0.046]}]
    set hand [expr {2 * acos(-1) * 1.6e9 * [figure l_a_1g6_nh] * 1e-9 / $resistance}]
    near [figure q_a_1g6] $hand 0.10
} ok

# bench refusals
rejects spiral_bench_not_spiral {spiral::params tilco_route_vco} "spiral: tilco_route_vco is not a tilco_spiral cell"
rejects spiral_bench_ports {spiral::deck tilco_spiral_plain plain {a_p b} $header {}} \
    "spiral: the .subckt tilco_spiral_plain has ports a_p b, not a_p a_n b"
rejects spiral_bench_missing_figure {spiral::figures "l_a_1g6_nh = 2.7" plain} \
    "spiral: q_a_1g6 was printed 0 times, not once"
rejects spiral_bench_negative_q {
    spiral::figures "l_a_1g6_nh = 2.7\nq_a_1g6 = -3\nl_a_2g6_nh = 2.7\nq_a_2g6 = 3\nl_a_3g9_nh = 2.9\nq_a_3g9 = 4" plain
} "spiral: q_a_1g6 is '-3', not a positive figure"
case spiral_bench_band_cell {
    spiral::band_cell tilco_spiral_plain ".subckt tilco_spiral_plain a_p a_n b\nR0 a b r\n.ends tilco_spiral_plain" 2g6
} ".subckt tilco_spiral_plain_2g6 a_p a_n b\nR0 a b r\n.ends tilco_spiral_plain_2g6"

# The symbol's simulation format models the generator's own plan. Its
# inductors equal those of the annotated extraction, which come from the
# GDS, so the two geometries agree.
proc inductors {text} {
    set values {}
    foreach {line value} [regexp -all -inline -line {^L\S+ \S+ \S+ (\S+)$} $text] {
        lappend values [format %.6e $value]
    }
    return [lsort -real $values]
}
case spiral_schematic_model_matches_layout {
    set schematic [tilco::spiral_netlist model x1 {a_p a_n b} kind plain turns 3 width 10 branch_width 10 \
        spacing 2 size 200 frequency 2.6e9]
    set extracted [annotate::netlist $plain_text $plain_geometry 2.6e9]
    expr {[inductors $schematic] eq [inductors $extracted] && [llength [inductors $schematic]] == 9}
} 1
rejects spiral_schematic_shared_net {
    tilco::spiral_netlist model x1 {a_p a_p b} kind plain turns 3 width 10 branch_width 10 spacing 2 size 200
} "spiral: x1 has two pins on the net a_p"
rejects spiral_schematic_mode {tilco::spiral_netlist spectre x1 {a_p a_n b} kind plain} "spiral: no netlist mode 'spectre'"
