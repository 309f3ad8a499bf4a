source [file join [file dirname [info script]] lib.tcl]
source [file join $root benches route.tcl]

set cases [file join $root tests cases]
set build [expr {[info exists env(TILCO_BUILD)] ? $env(TILCO_BUILD) : [file join $root build]}]
set folder [file join $build tests route]
file delete -force $folder
file mkdir $folder

proc checked {args} {
    return [tilco::route_check [dict merge [tilco::route_defaults] $args]]
}

# route_check limits
case route_marked_length {dict get [checked length 100] l} 98.0
case route_length_at_minimum {dict get [checked length 3] l} 1.0
rejects route_length_below_minimum {checked length 2.995} "route: parameter length is 2.995, below the minimum of 3.0"
rejects route_length_off_grid {checked length 100.002} "route: parameter length is 100.002 um, off the 5 nm grid"
case route_width_at_minimum {dict get [checked width 0.3 spacing 0.3] width} 0.3
rejects route_width_below_minimum {checked width 0.295 spacing 0.3} "route: parameter width is 0.295, below the minimum of 0.3"
case route_spacing_at_minimum {dict get [checked width 3 spacing 0.3] spacing} 0.3
rejects route_spacing_below_minimum {checked width 3 spacing 0.29} "route: parameter spacing is 0.29, below the minimum of 0.3"
case route_wide_spacing_at_minimum {dict get [checked width 3.005 spacing 0.4] spacing} 0.4
rejects route_wide_spacing_below_minimum {checked width 3.005 spacing 0.39} "route: parameter spacing is 0.39, below the minimum of 0.4"
rejects route_spacing_odd_grid {checked spacing 10.005} "route: parameter spacing is 10.005 um, not a multiple of 10 nm*"
rejects route_width_text {checked width wide} "route: parameter width must be a number, not 'wide'"
case route_r_max_tiny {dict get [checked r_max 0.001] r_max} 0.001
rejects route_r_max_zero {checked r_max 0} "route: parameter r_max must be a positive number, not '0'"
rejects route_c_max_text {checked c_max 1pF} "route: parameter c_max must be a positive number, not '1pF'"
rejects route_cc_max_negative {checked cc_max -10} "route: parameter cc_max must be a positive number, not '-10'"
case route_l_max_tiny {dict get [checked l_max 0.001] l_max} 0.001
rejects route_l_max_zero {checked l_max 0} "route: parameter l_max must be a positive number, not '0'"
rejects route_l_max_text {checked l_max 0.08nH} "route: parameter l_max must be a positive number, not '0.08nH'"
rejects route_l_max_missing {
    tilco::route_check {length 100 width 10 spacing 10 r_max 0.75 c_max 1090 cc_max 10 axis x=0 ring none}
} "route: parameter l_max is missing"
rejects route_axis {checked axis x=1} "route: parameter axis is 'x=1', but the route is drawn about x=0"
rejects route_ring {checked ring ptap} "route: parameter ring is 'ptap', not one of none"
rejects route_missing_key {
    tilco::route_check {length 100 width 10 spacing 10 r_max 0.75 c_max 1090 cc_max 10 l_max 0.0816 axis x=0}
} "route: parameter ring is missing"
rejects route_unknown_key {checked l 98} "route: parameter l is not known"

# every route set has its bench and its three rows at the set's targets
set config [bench::read_text route [file join $root signoff prims.toml] configuration]
foreach params [tilco::cells] {
    if {[dict get $params primitive] ne "route"} continue
    set set [dict get $params set]
    case "route_bench_$set" {
        regexp "command = \"tclsh benches/route.tcl tilco_route_$set\"" $config
    } 1
    foreach {row figure key} {r r_ohm r_max c c_af_per_um c_max cc cc_af_per_um cc_max l l_nh l_max} {
        case "route_row_${row}_$set" {
            if {![regexp "name = \"route_${row}_$set\"\nfigure = \"route_$set.$figure\"\nmax = (\\S+)\n" $config -> limit]} {
                error "no row route_${row}_$set with a max"
            }
            expr {$limit == [dict get $params $key]}
        } 1
    }
}

# the lines ngspice prints, in the order of the deck
proc printed {r_p r_n c_p c_n cc_p cc_n {l 0.0773}} {
    format "r_p = %e\nr_n = %e\nc_p_ff = %e\nc_n_ff = %e\ncc_p_ff = %e\ncc_n_ff = %e\nl_nh = %e\n" \
        $r_p $r_n $c_p $c_n $cc_p $cc_n $l
}

proc pick {text args} {
    set figures [route::figures $text 100]
    set values {}
    foreach name $args {
        lappend values [format %.6g [dict get $figures $name]]
    }
    return $values
}

# the worse line, either way round
case route_picks_r_p {pick [printed 0.5 0.4 100 100 1 1] r_ohm r_ohm_per_mm} "0.5 5"
case route_picks_r_n {pick [printed 0.4 0.5 100 100 1 1] r_ohm r_ohm_per_mm} "0.5 5"
case route_picks_c_p {pick [printed 0.5 0.5 101 100 1 1] c_af_per_um} 1010
case route_picks_c_n {pick [printed 0.5 0.5 100 101 1 1] c_af_per_um} 1010
case route_picks_cc_p {pick [printed 0.5 0.5 100 100 2 1] cc_af_per_um} 20
case route_picks_cc_n {pick [printed 0.5 0.5 100 100 1 2] cc_af_per_um} 20
case route_cc_zero {pick [printed 0.5 0.5 100 100 0 0] cc_af_per_um} 0
case route_cc_residue_is_none {pick [printed 0.5 0.5 100 100 -9.9e-8 9.9e-8] cc_af_per_um} 0
case route_cc_just_past_residue {pick [printed 0.5 0.5 100 100 1.01e-7 0] cc_af_per_um} 1.01e-06

# unreadable runs
rejects route_rejects_garbled_line {
    route::figures [string map {"r_n = 4.000000e-01" "r_n = 4.0e-0x"} [printed 0.5 0.4 100 100 1 1]] 100
} "route: r_n is '4.0e-0x', not a number"
rejects route_rejects_missing_line {
    route::figures [string map {"c_n_ff = 1.000000e+02\n" ""} [printed 0.5 0.4 100 100 1 1]] 100
} "route: c_n_ff was printed 0 times, not once"
rejects route_rejects_twice_printed {
    route::figures "[printed 0.5 0.4 100 100 1 1]r_p = 5.000000e-01\n" 100
} "route: r_p was printed 2 times, not once"
rejects route_rejects_zero_resistance {
    route::figures [printed 0 0.4 100 100 1 1] 100
} "route: r_p is 0.000000e+00, below 1e-9"
rejects route_rejects_zero_capacitance {
    route::figures [printed 0.5 0.4 100 0 1 1] 100
} "route: c_n_ff is 0.000000e+00, below 1e-9"
rejects route_rejects_negative_coupling {
    route::figures [printed 0.5 0.4 100 100 1 -1.01e-7] 100
} "route: cc_n_ff is -1.01e-7, a negative coupling"
case route_reads_l_nh {pick [printed 0.5 0.4 100 100 1 1 0.0773] l_nh} 0.0773
rejects route_rejects_missing_l_nh {
    route::figures [regsub -line {^l_nh = .*\n} [printed 0.5 0.4 100 100 1 1] ""] 100
} "route: l_nh was printed 0 times, not once"
rejects route_rejects_garbled_l_nh {
    route::figures [string map {"l_nh = 7.730000e-02" "l_nh = nan"} [printed 0.5 0.4 100 100 1 1]] 100
} "route: l_nh is 'nan', not a positive figure"
rejects route_rejects_negative_l_nh {
    route::figures [printed 0.5 0.4 100 100 1 1 -0.0773] 100
} "route: l_nh is '-7.730000e-02', not a positive figure"
rejects route_rejects_missing_netlist {
    set env(SIGNOFF_HEADER) [file join $folder header.spice]
    set env(SIGNOFF_NETLIST) [file join $folder missing.spice]
    set env(SIGNOFF_DIR) $folder
    exec tclsh [file join $root benches route.tcl] tilco_route_small
} "*netlist*missing.spice does not exist*"
rejects route_rejects_other_cell {route::params tilco_modesw_sxy} "route: tilco_modesw_sxy is not a tilco_route cell"

# bodies put back on the lines
set extracted [join {
    "* tilco_route_small, extracted by Magic"
    ".subckt tilco_route_small a_p a_n b_p b_n s"
    "R0 b_n a_n sky130_fd_pr__res_generic_m4 w=2 l=18"
    "R1 b_p a_p sky130_fd_pr__res_generic_m4 w=2 l=18"
    "Cw0 net_1_1_m4 s 5.09637e-15"
    "Cw1 net_n3_1_m4 s 5.09637e-15"
    "Rfloat0 net_1_1_m4 0 1e15"
    "Rfloat1 net_n3_1_m4 0 1e15"
    "Rfloat2 untied_substrate 0 1e15"
    "Rsubstrate untied_substrate 0 1m"
    ".ends tilco_route_small"
} \n]

case route_split_halves {
    route::with_bodies $extracted
} [join {
    "* tilco_route_small, extracted by Magic"
    ".subckt tilco_route_small a_p a_n b_p b_n s"
    "R0a b_n net_1_1_m4 sky130_fd_pr__res_generic_m4 w=2 l=9"
    "R0b net_1_1_m4 a_n sky130_fd_pr__res_generic_m4 w=2 l=9"
    "R1a b_p net_n3_1_m4 sky130_fd_pr__res_generic_m4 w=2 l=9"
    "R1b net_n3_1_m4 a_p sky130_fd_pr__res_generic_m4 w=2 l=9"
    "Cw0 net_1_1_m4 s 5.09637e-15"
    "Cw1 net_n3_1_m4 s 5.09637e-15"
    "Rfloat2 untied_substrate 0 1e15"
    "Rsubstrate untied_substrate 0 1m"
    ".ends tilco_route_small"
} \n]

# a corner with decimals reads as more words of the name (x = -17.5 um)
case route_split_decimal_corner {
    regexp -all -line {^R1[ab] .*net_n17_5_1_m4 } [route::with_bodies [string map \
        {net_n3_1_m4 net_n17_5_1_m4 net_1_1_m4 net_2_5_1_m4} $extracted]]
} 2
case route_split_continuation {
    regexp -line {^R1a b_p net_n3_1_m4 sky130_fd_pr__res_generic_m4 w=2 l=9$} [route::with_bodies \
        [string map {"a_p sky130_fd_pr__res_generic_m4 w=2" "a_p sky130_fd_pr__res_generic_m4\n+ w=2"} $extracted]]
} 1
case route_split_odd_length {
    regexp -line {^R0a .* l=9.0025$} [route::with_bodies [string map {"a_n sky130_fd_pr__res_generic_m4 w=2 l=18" \
        "a_n sky130_fd_pr__res_generic_m4 w=2 l=18.005"} $extracted]]
} 1
rejects route_split_unknown_floating_net {
    route::with_bodies [string map {"Rfloat2 untied" "Rfloat3 net_0_0_m3 0 1e15\nRfloat2 untied"} $extracted]
} "route: the floating net net_0_0_m3 is not the met4 body of a line"
rejects route_split_two_bodies {
    route::with_bodies [string map {"Rfloat2 untied" "Rfloat3 net_n1_1_m4 0 1e15\nRfloat2 untied"} $extracted]
} "route: line p has two floating bodies, net_n3_1_m4 and net_n1_1_m4"
rejects route_split_unmatched_line {
    route::with_bodies [string map {"Rfloat0 net_1_1_m4 0 1e15\n" ""} $extracted]
} "route: line n has no floating body net"
rejects route_split_no_device {
    route::with_bodies [regsub -all -line {^R[01] .*\n} $extracted ""]
} "route: the netlist holds no sky130_fd_pr__res_generic_m4"
rejects route_split_one_device {
    route::with_bodies [regsub -line {^R0 .*\n} $extracted ""]
} "route: line n has no sky130_fd_pr__res_generic_m4"
rejects route_split_two_devices {
    route::with_bodies [string map {"R0 b_n a_n" "R0 b_p a_p"} $extracted]
} "route: line p has two resistors, R0 and R1"
rejects route_split_across_lines {
    route::with_bodies [string map {"R1 b_p a_p" "R1 b_p a_n"} $extracted]
} "route: the resistor R1 joins b_p and a_n, which are not the ends of one line"
rejects route_split_garbled_length {
    route::with_bodies [string map {"a_p sky130_fd_pr__res_generic_m4 w=2 l=18" "a_p sky130_fd_pr__res_generic_m4 w=2 l=1x8"} $extracted]
} "route: line 4 of the netlist gives R1 no positive l: *"
rejects route_split_missing_width {
    route::with_bodies [string map {"a_p sky130_fd_pr__res_generic_m4 w=2 l=18" "a_p sky130_fd_pr__res_generic_m4 l=18"} $extracted]
} "route: line 4 of the netlist gives R1 no positive w: *"
rejects route_split_missing_node {
    route::with_bodies [string map {"R1 b_p a_p" "R1 b_p"} $extracted]
} "route: line 4 of the netlist names sky130_fd_pr__res_generic_m4 but is not a resistor*"
rejects route_split_garbled_tie {
    route::with_bodies [string map {"Rfloat0 net_1_1_m4 0 1e15" "Rfloat0 net_1_1_m4 1e15"} $extracted]
} "route: line 7 of the netlist is not a tie 'Rfloat node 0 value': 'Rfloat0 net_1_1_m4 1e15'"

# with inductance, each half followed by its inductor and the K lines last
set inductance {inductors {R0 {1e-11 2e-11} R1 {3e-11 4e-11}} couplings {{R0a R1a 0.5} {R0b R1b 0.25}}}
case route_split_inductors {
    route::with_bodies $extracted $inductance
} [join {
    "* tilco_route_small, extracted by Magic"
    ".subckt tilco_route_small a_p a_n b_p b_n s"
    "R0a b_n R0a_l sky130_fd_pr__res_generic_m4 w=2 l=9"
    "LR0a R0a_l net_1_1_m4 1.000000e-11"
    "R0b net_1_1_m4 R0b_l sky130_fd_pr__res_generic_m4 w=2 l=9"
    "LR0b R0b_l a_n 2.000000e-11"
    "R1a b_p R1a_l sky130_fd_pr__res_generic_m4 w=2 l=9"
    "LR1a R1a_l net_n3_1_m4 3.000000e-11"
    "R1b net_n3_1_m4 R1b_l sky130_fd_pr__res_generic_m4 w=2 l=9"
    "LR1b R1b_l a_p 4.000000e-11"
    "Cw0 net_1_1_m4 s 5.09637e-15"
    "Cw1 net_n3_1_m4 s 5.09637e-15"
    "Rfloat2 untied_substrate 0 1e15"
    "Rsubstrate untied_substrate 0 1m"
    "KR0a_R1a LR0a LR1a 0.500000"
    "KR0b_R1b LR0b LR1b 0.250000"
    ".ends tilco_route_small"
} \n]
rejects route_split_inductance_missing_line {
    route::with_bodies $extracted {inductors {R0 {1e-11 2e-11}} couplings {}}
} "route: the inductance holds no halves of R1"
rejects route_split_inductance_no_ends {
    route::with_bodies [string map {".ends tilco_route_small" ""} $extracted] $inductance
} "route: the netlist has no .ends"

# centre lines cut in two
case route_halve_straight {annotate::halve {{0 0} {0 10}}} {{{0 0} {0.0 5.0}} {{0.0 5.0} {0 10}}}
case route_halve_at_corner {annotate::halve {{0 0} {10 0} {10 10}}} {{{0 0} {10.0 0.0}} {{10.0 0.0} {10 10}}}
case route_halve_second_leg {annotate::halve {{0 0} {4 0} {4 12}}} {{{0 0} {4 0} {4.0 4.0}} {{4.0 4.0} {4 12}}}
rejects route_halve_no_length {annotate::halve {{3 3} {3 3}}} "annotate: the centre line '{3 3} {3 3}' has no length"

# The committed extraction of the vco set and the centre lines of its
# layout, as model/segments.py prints them.
set vco_fixture [file join $cases route_vco.spice]
set vco_text [bench::read_text route $vco_fixture netlist]
set vco_geometry [annotate::parse_geometry [bench::read_text route [file join $cases route_vco.geo] geometry]]
set small_geometry [annotate::parse_geometry [bench::read_text route [file join $cases route_small.geo] geometry]]

case route_geometry_fixtures_current {
    foreach set {vco small} {
        set built [annotate::geometry [file join $build gds tilco_route_$set.gds] tilco_route_$set]
        if {$built ne [set ${set}_geometry]} {
            error "tests/cases/route_$set.geo differs from the layout in $build"
        }
    }
    set result ok
} ok

# Each half of a vco line runs 49.5 um from a pad's middle to the middle of
# the line. Grover's bar with w + t = 10.845 um: 2e-13 * 49.5 * (ln(99 /
# 10.845) + 0.50049 + 10.845 / 148.5) = 2e-13 * 49.5 * (2.211416 + 0.50049
# + 0.073030) = 27.5709 pH. Halves side by side couple at the strips' mean
# distance of 19.5652 um (below): 2e-13 * (49.5 asinh(49.5 / 19.5652) -
# sqrt(49.5^2 + 19.5652^2) + 19.5652) = 2e-13 * (49.5 * 1.658316 -
# 53.226376 + 19.5652) = 9.6851 pH, so k = 0.35128.
if {[catch {annotate::route_halves $vco_text $vco_geometry} halves]} {
    set halves [dict create error $halves]
}
case route_halves_self_hand {
    list [near [lindex [dict get $halves inductors R1] 0] 27.5709e-12 1e-4] \
        [near [lindex [dict get $halves inductors R0] 1] 27.5709e-12 1e-4]
} {ok ok}
case route_halves_side_coupling_hand {
    set found {}
    foreach coupling [dict get $halves couplings] {
        lassign $coupling one two k
        if {[lsort [list $one $two]] in {{R0a R1a} {R0b R1b}}} {
            lappend found [near $k 0.35128 1e-4]
        }
    }
    set found
} {ok ok}
rejects route_halves_other_layout {annotate::route_halves $vco_text $small_geometry} \
    "annotate: segment R0 * matches no wire of the layout"
rejects route_halves_no_segment {
    annotate::route_halves [regsub -all -line {^R[01] .*$} $vco_text ""] $vco_geometry
} "annotate: the netlist holds no metal resistor of a spiral or route segment"

# The committed extraction of the small set at tt, with a header of the kit's
# tt section as signoff writes it.
set fixture [file join $cases tilco_route_small.spice]
set combined [file join $env(PDK_ROOT) sky130A libs.tech combined]
set header [file join $folder header.spice]
bench::write_text $header [join [concat [kit_section [file join $combined sky130.lib.spice] tt] \
    {".temp 27" ".param vdd=1.8"}] \n]\n
if {[catch {route::characterise tilco_route_small $header $fixture $small_geometry $folder} measured]} {
    set measured [dict create error $measured]
}

proc figure {name} {
    if {[dict exists $::measured error]} {
        error [dict get $::measured error]
    }
    return [dict get $::measured $name]
}

case route_split_fixture {
    set text [route::with_bodies [bench::read_text route $fixture netlist]]
    list [regexp -all -line {^R\d+[ab] .* sky130_fd_pr__res_generic_m4 w=2 l=9$} $text] \
        [regexp -all -line {^Rfloat} $text]
} "4 1"

# Resistance of line p at tt, pads included, against the kit's sheet
# resistance worked by hand: rs length / (w + sw_m4_dw + m4_dw) with tc1 and
# tc2 from tref. For the small set, 0.046 * 20 / (2 - 0.025) = 0.46582 ohm at
# tref and 0.46103 ohm at 27 C with tref 30 C. ngspice 45 ignores tref on an r
# model and takes the coefficients from tnom, 27 C, so the figure reads 1.0 %
# above the hand value.
case route_r_matches_sheet_small {
    set params [tilco::resolve route small]
    set drawn [list [dict get $params width] [dict get $params l]]
    if {$drawn ne {2 18.0}} {
        error "the netlist in tests/cases is drawn for w 2 and l 18, small now resolves to $drawn"
    }
    set text [bench::read_text route [file join $combined continuous parameters_res_nom.spice] "model file"]
    if {![regexp {sw_sky130_fd_pr__res_generic_m4_rs = \{([0-9.]+)\+} $text -> sheet]} {
        error "no res_generic_m4 sheet resistance in parameters_res_nom.spice"
    }
    if {![regexp {sw_m4_dw = \{([-0-9.e]+)\+} $text -> process]} {
        error "no sw_m4_dw in parameters_res_nom.spice"
    }
    set text [bench::read_text route [file join $combined continuous models_resistors.spice] "model file"]
    if {![regexp {\+ m4_dw = ([-0-9.]+)u} $text -> drawn_dw]} {
        error "no m4_dw in models_resistors.spice"
    }
    foreach key {tc1 tc2} {
        if {![regexp "\\.param\\s+${key}sky130_fd_pr__res_generic_m4=\\s*(\\S+)" $text -> $key]} {
            error "no $key of res_generic_m4 in models_resistors.spice"
        }
    }
    if {![regexp {\.model sky130_fd_pr__res_generic_m4 r .* tref = ([0-9.]+)} $text -> tref]} {
        error "no tref of res_generic_m4 in models_resistors.spice"
    }
    set delta [expr {27 - $tref}]
    set weff [expr {2 + $process * 1e6 + $drawn_dw}]
    set estimate [expr {$sheet * 20 / $weff * (1 + $tc1 * $delta + $tc2 * $delta * $delta)}]
    set value [figure r_p_ohm]
    if {abs($value - $estimate) > 0.02 * $estimate} {
        format "r_p_ohm %.5g ohm, estimate %.5g ohm" $value $estimate
    } else {
        set result ok
    }
} ok

# Capacitance of line p and the coupling against the capacitors of its nets
# in the netlist: a_p, b_p and its body net_n3_1_m4, each to any other net.
case route_c_matches_extraction_small {
    set line {a_p b_p net_n3_1_m4}
    set total 0.0
    set coupling 0.0
    foreach {match one two farads} [regexp -all -inline -line {^Cw\d+ (\S+) (\S+) (\S+)$} \
            [bench::read_text route $fixture netlist]] {
        if {($one in $line) == ($two in $line)} continue
        set total [expr {$total + $farads * 1e15}]
        if {$one in {a_n b_n net_1_1_m4} || $two in {a_n b_n net_1_1_m4}} {
            set coupling [expr {$coupling + $farads * 1e15}]
        }
    }
    set result ok
    foreach {name sum} [list c_p_ff $total cc_p_ff $coupling] {
        set value [figure $name]
        if {$sum <= 0 || abs($value - $sum) > 0.01 * $sum} {
            set result [format "%s %.5g fF, extracted sum %.5g fF" $name $value $sum]
        }
    }
    set result
} ok

# The vco set at tt. Its loop inductance against Grover's formulas for two
# bars of 100 um, w 10 um, t 0.845 um at 20 um pitch:
#   self, 2e-13 * 100 * (ln(200 / 10.845) + 0.50049 + 10.845 / 300)
#     = 2e-13 * 100 * (2.914613 + 0.50049 + 0.03615) = 69.0251 pH
#   mean distance of the strips, ln(20 / g) = (1/12) 0.5^2 + (1/60) 0.5^4
#     + (1/168) 0.5^6 + (1/360) 0.5^8 = 0.0219789, so g = 19.5652 um
#   mutual, 2e-13 * (100 asinh(100 / g) - sqrt(100^2 + g^2) + g)
#     = 2e-13 * (233.39994 - 101.89601 + 19.5652) = 30.2138 pH
#   loop, 2 (69.0251 - 30.2138) = 77.623 pH
# The bench's lines run 99 um between the pads' middles, and the body
# capacitance raises the figure at 2.6 GHz.
set vco_folder [file join $folder vco]
if {[catch {route::characterise tilco_route_vco $header $vco_fixture $vco_geometry $vco_folder} vco_measured]} {
    set vco_measured [dict create error $vco_measured]
}
case route_l_matches_grover_vco {
    if {[dict exists $vco_measured error]} {
        error [dict get $vco_measured error]
    }
    near [dict get $vco_measured l_nh] 0.077623 0.05
} ok

# The inductors leave the figures at dc and 1 MHz: the same deck on the
# split without them prints the same resistance and capacitance.
case route_inductors_leave_rc_vco {
    set plain [file join $vco_folder plain.spice]
    bench::write_text $plain [route::with_bodies $vco_text]
    set without [bench::simulate route [route::deck tilco_route_vco $header $plain 10 1.0] $vco_folder plain]
    set with [bench::read_text route [file join $vco_folder route.log] log]
    set result {}
    foreach name {r_p r_n c_p_ff c_n_ff} {
        lappend result [near [bench::printed route $with $name] [bench::printed route $without $name] 1e-8]
    }
    set result
} {ok ok ok ok}

rejects route_rejects_missing_bodies {
    set path [file join $vco_folder bodiless.spice]
    bench::write_text $path [regsub -all -line {^Rfloat[01] .*\n} $vco_text ""]
    route::characterise tilco_route_vco $header $path $vco_geometry [file join $vco_folder bodiless]
} "route: line p has no floating body net"
rejects route_rejects_missing_layout {
    set saved [array get env TILCO_BUILD]
    set env(TILCO_BUILD) [file join $folder nothing]
    catch {route::measure tilco_route_vco $header $vco_fixture [file join $vco_folder nothing]} message
    unset env(TILCO_BUILD)
    array set env $saved
    error $message
} "route: the layout */nothing/gds/tilco_route_vco.gds does not exist"

# the LVS netlist holds one res_generic_m4 a line and the shield port
set out [file join $folder netlist]
case route_netlist_runs {
    exec env TILCO_BUILD=$out tclsh [file join $root scripts netlist.tcl] tilco_route_vco
} "netlist: wrote tilco_route_vco"
proc lvs {} {
    bench::read_text route [file join $::out lvs tilco_route_vco.spice] netlist
}
case route_netlist_ports {lindex [regexp -line -inline {^\.subckt tilco_route_vco .*} [lvs]] 0} \
    ".subckt tilco_route_vco a_p a_n b_p b_n s"
case route_netlist_sizes {lindex [regexp -line -inline {^x1 .*} [lvs]] 0} \
    "x1 a_p a_n b_p b_n s tilco_route W=10 L=98.0"
case route_netlist_devices {
    regexp -all -line {^R[PN] (?:a_p b_p|a_n b_n) sky130_fd_pr__res_generic_m4 W=W L=L m=1$} [lvs]
} 2
