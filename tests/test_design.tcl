source [file join [file dirname [info script]] lib.tcl]
source [file join $root design resonance.tcl]
source [file join $root design record.tcl]

set cases [file join $root tests cases]
set build [expr {[info exists env(TILCO_BUILD)] ? $env(TILCO_BUILD) : [file join $root build]}]
set folder [file join $build tests design]
file delete -force $folder
file mkdir $folder

set pi [expr {acos(-1)}]
proc hand_f {l_nh c_ff} {
    expr {1.0 / (2 * $::pi * sqrt($l_nh * 1e-9 * $c_ff * 1e-15)) / 1e9}
}
proc hand_c {l_nh f_ghz} {
    expr {1.0 / ((2 * $::pi * $f_ghz * 1e9) ** 2 * $l_nh * 1e-9) * 1e15}
}

# the hand sums below take every switch on the substrate
set targets [dict merge [resonance::targets] {switch_kind {sz plain sx plain sy plain}}]
set table [resonance::table]

# A table with no parasitics, one MIM value at every corner and no link,
# on which the solve must give the paper's three equations alone.
set bare $table
foreach corner {tt ss ff} {
    foreach port {a b} {
        dict set bare parts bank_$port $corner {c0_ff 0 c15_ff 0 q0 50 q15 10}
        dict set bare parts var_$port $corner {c_0v_ff 0 c_0v9_ff 0 c_1v8_ff 0 q_min 10}
        dict set bare parts core_$port $corner {c_ff 0}
    }
    dict set bare parts route $corner {c_af_per_um 0 r_ohm_per_mm 1 width_um 10}
    dict set bare parts mim $corner {unit_high_ff 80}
    dict set bare parts spiral $corner c_a_ff 0
    dict set bare parts spiral $corner c_b_ff 0
    foreach switch [dict keys [dict get $bare parts]] {
        if {[string match switch_* $switch] || [string match isolated_* $switch]} {
            dict set bare parts $switch $corner coff_ff_per_um 0
            dict set bare parts $switch $corner con_ff_per_um 0
        }
    }
}
set widths {sz 400 sx 80 sy 80}

# modal inductances against the formulas by hand, and the three equations
# at the architecture's starting point (review: 1.598, 2.586 and 3.881 GHz)
case design_modes_hand {
    set modes [resonance::modes 8.45 1.79 0.9]
    list [near [dict get $modes low] [expr {8.45 - 0.81 / 1.79}] 1e-12] \
        [near [dict get $modes high] [expr {1.79 - 0.81 / 8.45}] 1e-12] \
        [near [dict get $modes mid] [expr {(8.45 * 1.79 - 0.81) / (8.45 + 1.79 - 1.8)}] 1e-12]
} {ok ok ok}
# The starting point in delta form, La = Lk = 16 nH and Lb = 1.9 nH, has the
# port matrix inverse([[1/La + 1/Lk, -1/Lk], [-1/Lk, 1/Lb + 1/Lk]]).
case design_starting_point_bands {
    set g11 [expr {1 / 16.0 + 1 / 16.0}]
    set g22 [expr {1 / 1.9 + 1 / 16.0}]
    set g12 [expr {-1 / 16.0}]
    set det [expr {$g11 * $g22 - $g12 * $g12}]
    set l_aa [expr {$g22 / $det}]
    set l_bb [expr {$g11 / $det}]
    set m [expr {-$g12 / $det}]
    set modes [resonance::modes $l_aa $l_bb $m]
    list [format %.3f [resonance::frequency [dict get $modes low] 1240]] \
        [format %.3f [resonance::mid_frequency $l_aa $l_bb $m 1240 990 0]] \
        [format %.3f [resonance::frequency [dict get $modes high] 990]]
} {1.598 2.586 3.881}

# the solve with M = 0 against the closed form of the three equations:
# L_AA / L_BB = (1/f3^2 - 1/f1^2) / (1/f2^2 - 1/f3^2) and the mid mode
# L_BB r / (1 + r), each f0 at the top of its range to 0.1 %
set free [dict merge $targets {m_nh 0 mid_l_nh 1.5}]
set solved [resonance::solve $bare $free $widths 0]
case design_solve_m0_ratio {
    lassign $solved l_aa l_bb m
    set ratio [expr {(1 / 2.6 ** 2 - 1 / 1.6 ** 2) / (1 / 3.9 ** 2 - 1 / 2.6 ** 2)}]
    list [near [expr {$l_aa / $l_bb}] $ratio 1e-3] [near $l_bb [expr {1.5 * (1 + $ratio) / $ratio}] 1e-3]
} {ok ok}
case design_solve_m0_f0_hand {
    lassign $solved l_aa l_bb m
    set fixed [resonance::fixed $bare $free $widths [resonance::flat $l_aa $l_bb $m]]
    set c1 [dict get $fixed c1]
    set c2 [dict get $fixed c2]
    set mid [expr {$l_aa * $l_bb / ($l_aa + $l_bb)}]
    list [near [hand_f $l_aa $c1] [expr {1.6 * 1.09}] 1e-3] [near [hand_f $l_bb $c2] [expr {3.9 * 1.09}] 1e-3] \
        [near [hand_f $mid [expr {$c1 + $c2}]] [expr {2.6 * 1.09}] 1e-3]
} {ok ok ok}

# with M = 0.9 nH, each f0 from the modal formulas by hand
set coupled [dict merge $targets {m_nh 0.9 mid_l_nh 1.5}]
case design_solve_m09_f0_hand {
    lassign [resonance::solve $bare $coupled $widths 0] l_aa l_bb m
    set fixed [resonance::fixed $bare $coupled $widths [resonance::flat $l_aa $l_bb $m]]
    set c1 [dict get $fixed c1]
    set c2 [dict get $fixed c2]
    list [near $m 0.9 1e-12] \
        [near [expr {($l_aa * $l_bb - $m * $m) / ($l_aa + $l_bb - 2 * $m)}] 1.5 1e-6] \
        [near [hand_f [expr {$l_aa - $m * $m / $l_bb}] $c1] [expr {1.6 * 1.09}] 1e-3] \
        [near [hand_f [expr {$l_bb - $m * $m / $l_aa}] $c2] [expr {3.9 * 1.09}] 1e-3] \
        [near [hand_f 1.5 [expr {$c1 + $c2}]] [expr {2.6 * 1.09}] 1e-3]
} {ok ok ok ok ok}

# The mid mode with a link: the two roots of the 2 x 2 problem against the
# same problem solved by hand for equal ports, where the in-phase root is
# the mode without the link and the other adds 2 / (Ll C) to w^2.
case design_mid_link_equal_ports {
    set l 3.0
    set c 1000.0
    set link 0.25
    set hand [expr {sqrt(1.0 / ($l * 1e-9 * $c * 1e-15)) / (2 * $pi) / 1e9}]
    near [resonance::mid_frequency $l $l 0 $c $c $link] $hand 1e-9
} ok
case design_mid_link_lowers {
    expr {[resonance::mid_frequency 8.0 1.6 0.9 300 400 0.25] < [resonance::mid_frequency 8.0 1.6 0.9 300 400 0]}
} 1

# The vco spiral of the table: C1 and C2 that place the low and high modes
# at their centres, with no other load, put the mid mode at 2.430 GHz (the
# spiral before review B6 put it at 3.09 GHz), and the prediction against
# the measured modal inductances by hand. With C1 and C2 chosen for its own
# modes and every other load, it reaches each window at every corner.
case design_drawn_mid_near_2g43 {
    near [dict get [resonance::drawn_bands $table $targets] mid_ghz] 2.430 0.01
} ok
# The target solution counts the spiral's capacitance at port B from L_BB
# between 1.6 and 3.9 GHz with port A open, which holds the A winding's
# resonance that the high mode shorts. It keeps less than the reserve for
# C2 (8.7 fF at tt), where the drawn spiral's own modes leave 126.2 fF.
case design_target_c2_reserve {
    set chosen [resonance::targets]
    set design [resonance::design $table $chosen]
    expr {[dict get $design fixed c2] >= [dict get $chosen reserve_ff]}
} 1
case design_drawn_fit_reaches_every_band {
    set chosen [resonance::targets]
    set own [resonance::drawn_fit $table $chosen [resonance::design $table $chosen]]
    set short {}
    dict for {band covers} [resonance::cover $chosen [dict get $own prediction]] {
        dict for {corner values} $covers {
            if {![lindex $values 2] || ![lindex $values 3]} {
                lappend short $band/$corner
            }
        }
    }
    list $short [expr {[dict get $own c1] >= [dict get $chosen reserve_ff] && [dict get $own c2] >= [dict get $chosen reserve_ff]}]
} {{} 1}
case design_drawn_matches_hand {
    set low [dict get $table parts spiral tt l_low_nh]
    set mid [dict get $table parts spiral tt l_mid_nh]
    set high [dict get $table parts spiral tt l_high_nh]
    near [dict get [resonance::drawn_bands $table $targets] mid_ghz] \
        [hand_f $mid [expr {[hand_c $low 1.6] + [hand_c $high 3.9]}]] 1e-6
} ok

# The capacitance left at the top of the low range at ss against a hand sum
# of the committed table's parts: what 7.7 nH may hold at the window's top
# and the margin, less the bank at code 0, the varactor at 1.8 V, two cores,
# S_Y and S_Z off, the link's two lines and the spiral.
case design_left_low_ss_hand {
    set parts [dict get $table parts]
    set matrices [resonance::flat 8.2 1.55 0.9]
    set l_low [expr {8.2 - 0.81 / 1.55}]
    set off [dict get $parts switch_sxy ss coff_ff_per_um]
    set loads [expr {[dict get $parts bank_a ss c0_ff] + [dict get $parts var_a ss c_1v8_ff]
        + 2 * [dict get $parts core_a ss c_ff] + $off * 400 / 2.0 + $off * 400 / 2.0
        + [dict get $parts route ss c_af_per_um] * 300 / 1000.0 / 2 + [dict get $parts spiral ss c_a_ff]}]
    set hand [expr {[hand_c $l_low [expr {1.65 * 1.01}]] - $loads}]
    set left [resonance::left $table $targets {sz 400 sx 400 sy 400} $matrices low]
    near [lindex [dict get $left ss] 0] $hand 1e-9
} ok

# A fixed capacitor of -1 fF is a shortfall at its corner, the design takes
# the capacitor at zero, and the least corner is the worst one whichever
# order the corners come in.
proc short_by {table targets widths matrices band corner amount} {
    set port [expr {$band eq "low" ? "a" : "b"}]
    set left [lindex [dict get [resonance::left $table $targets $widths $matrices $band] $corner] 0]
    set value [dict get $table parts spiral $corner c_${port}_ff]
    dict set table parts spiral $corner c_${port}_ff [expr {$value + $left + $amount}]
    return $table
}
set matrices [resonance::flat 8.2 1.55 0.9]
case design_shortfall_one_ff {
    set short [short_by $table $targets $widths $matrices high ss 1.0]
    set left [dict get [resonance::left $short $targets $widths $matrices high] ss]
    list [format %.6f [lindex $left 0]] [dict get [resonance::fixed $short $targets $widths $matrices] c2_corner]
} {-1.000000 ss}
case design_shortfall_reported {
    set short [short_by $table $targets $widths $matrices high ss 1.0]
    lmap shortfall [resonance::shortfalls $short $targets $widths $matrices] {
        list {*}[lrange $shortfall 0 1] [format %.3f [lindex $shortfall 2]]
    }
} {{high ss -1.000}}
case design_no_shortfall_at_zero {
    set short [short_by $table $targets $widths $matrices high ss -0.001]
    resonance::shortfalls $short $targets $widths $matrices
} {}
case design_tank_takes_zero {
    set design [dict create matrix {8.2 1.55 0.9} widths $widths link_nh 0 link_ohm 0 \
        fixed {c1 -5.0 c2 100.0} modes [resonance::modes 8.2 1.55 0.9]]
    set tank [resonance::tank $table $targets $design]
    set bare_total 0.0
    foreach vtune {0 1.8} {
        lassign [resonance::parasitic $table $targets $widths low a tt 8 $vtune] load
        set bare_total [expr {$bare_total + $load / 2.0}]
    }
    near [dict get $tank modes low c_a] [expr {$bare_total / 1000.0}] 1e-5
} ok
case design_least_order_one {resonance::least {tt 3.0 ss 1.0 ff 2.0}} ss
case design_least_order_two {resonance::least {tt 1.0 ss 3.0 ff 2.0}} tt
case design_least_order_three {resonance::least {tt 2.0 ss 3.0 ff 1.0}} ff
rejects design_least_empty {resonance::least {}} "resonance: no corner to pick from"

# S_Z power against I^2 R by hand at 400 um: the current into port B's
# side, V (w C_B - (L_AA - M) / (w det)), with no link, at the mid mode
case design_sz_power_hand {
    set design [dict create matrix {8.2 1.55 0.9} widths $widths link_nh 0 link_ohm 0 \
        fixed {c1 150.0 c2 370.0} modes [resonance::modes 8.2 1.55 0.9]]
    set power [resonance::mid_power $table $targets $design]
    set vtune [lindex [resonance::vtune_ends $table tt] 1]
    lassign [resonance::parasitic $table $targets $widths mid a tt 15 $vtune] load_a
    lassign [resonance::parasitic $table $targets $widths mid b tt 15 $vtune] load_b
    set c_a [expr {150.0 + $load_a}]
    set c_b [expr {370.0 + $load_b}]
    set f [hand_f [dict get [resonance::modes 8.2 1.55 0.9] mid] [expr {$c_a + $c_b}]]
    set w [expr {2 * $pi * $f * 1e9}]
    set det [expr {(8.2 * 1.55 - 0.81) * 1e-18}]
    set current [expr {0.9 * abs($w * $c_b * 1e-15 - (8.2 - 0.9) * 1e-9 / ($w * $det))}]
    set r [expr {[dict get $table parts switch_sxy tt ron_tank_ohm_um] / 400.0}]
    list [near [dict get $power f_ghz] $f 1e-9] [near [dict get $power p_sz_mw] [expr {$current ** 2 * $r * 1e3}] 1e-6]
} {ok ok}

# the review's figure: 0.24 mW per ohm of each device at 0.9 V in the M = 0
# tank of L_AA 5.9, L_BB 2.0, C1 1.68 pF and C2 0.83 pF, with no parasitics
case design_sz_share_review {
    lassign [resonance::mid_current 5.9 2.0 0 1680 830 0 0.9] f current
    format %.2f [expr {$current ** 2 * 1e3}]
} 0.24

# the spiral's own capacitance from two bands: an ideal 1 nH with 100 fF
# across it, and a port whose inductance falls, which no shunt gives
case design_self_capacitance_hand {
    set l1 [expr {1.0 / (1.0 - (2 * $pi * 1.6e9) ** 2 * 1e-9 * 100e-15)}]
    set l2 [expr {1.0 / (1.0 - (2 * $pi * 3.9e9) ** 2 * 1e-9 * 100e-15)}]
    near [record::self_capacitance $l1 $l2 1.6e9 3.9e9] 100.0 1e-9
} ok
rejects design_self_capacitance_falling {record::self_capacitance 2.0 1.9 1.6e9 3.9e9} \
    "record: the port inductance falls from 2.0 to 1.9 nH*"

# record's log reader
set log [file join $folder command.log]
bench::write_text $log "ron_ohm = 0.765\ncoff_d_ff = 1515.6\n"
case design_record_log {record::log_figures $log} {ron_ohm 0.765 coff_d_ff 1515.6}
bench::write_text [file join $folder garbled.log] "ron_ohm = 0.765\nron_ohm is low\n"
rejects design_record_log_garbled {record::log_figures [file join $folder garbled.log]} \
    "record: line 2 of * is not 'name = number': 'ron_ohm is low'"
rejects design_record_log_missing {record::log_figures [file join $folder missing.log]} \
    "record: the bench log * does not exist"
rejects design_record_no_report {record::table $folder} "record: * holds no report.json of a finished sign-off run"
rejects design_record_missing_netlist {record::core $folder tilco_xpair_vco tt 0.3 0.6} "record: * does not exist"

# switch figures between and beyond the recorded widths
case design_switch_interpolated {
    set low [dict get $table parts switch_sxy tt coff_ff_per_um]
    set high [dict get $table parts switch_sz tt coff_ff_per_um]
    near [dict get [resonance::switch_per_um $table tt 800] coff_ff_per_um] [expr {($low + $high) / 2}] 1e-9
} ok
case design_switch_held_beyond {
    dict get [resonance::switch_per_um $table tt 5000] coff_ff_per_um
} [dict get $table parts switch_sz tt coff_ff_per_um]

# refusals: a garbled or missing table or targets, an unknown load
bench::write_text [file join $folder garbled.tcl] "return {run {x} loads {} parts {bank_a {tt {c0_ff 1}}}}"
rejects design_table_part_missing {resonance::table [file join $folder garbled.tcl]} \
    "resonance: the parasitic table has no bank_a at ss"
set broken $table
dict set broken parts bank_a tt c0_ff lots
bench::write_text [file join $folder broken.tcl] "return [list $broken]"
rejects design_table_not_number {resonance::table [file join $folder broken.tcl]} \
    "resonance: bank_a c0_ff at tt is 'lots', not a number"
rejects design_table_missing {resonance::table [file join $folder none.tcl]} \
    "resonance: the parasitic table * does not exist"
bench::write_text [file join $folder unreadable.tcl] "return \{run"
rejects design_table_unreadable {resonance::table [file join $folder unreadable.tcl]} \
    "resonance: the parasitic table * cannot be read: *"
set stripped $targets
dict unset stripped m_nh
bench::write_text [file join $folder targets.tcl] "return [list $stripped]"
rejects design_targets_missing_key {resonance::targets [file join $folder targets.tcl]} \
    "resonance: the targets * has no m_nh"
dict set stripped m_nh none
bench::write_text [file join $folder targets.tcl] "return [list $stripped]"
rejects design_targets_not_number {resonance::targets [file join $folder targets.tcl]} \
    "resonance: target m_nh is 'none', not a number"
rejects design_unknown_load {resonance::load $table $targets $widths shield tt 0 0} \
    "resonance: the parasitic table names an unknown load 'shield'"
rejects design_no_solution {resonance::solve $table [dict merge $targets {mid_l_nh 1.5 m_nh 0.9}] {sz 1600 sx 400 sy 400} 0.24} \
    "resonance: no port matrix with a mid mode of 1.5 nH and M = 0.9 nH places the mid band"

# The spiral bench's modes of a star against its port matrix by hand, on
# the lumped model of the vco set at tt: each mode is measured in a copy
# with its ports wired as the switches wire them, and must agree with the
# matrix at the same band to 1 %.
source [file join $root benches levers.tcl]
if {[catch {
    set star [levers::measure [tilco::resolve spiral vco] 0 [bench::corner_header test tt [file join $folder header_tt.spice]] \
        [file join $folder star]]
} message]} {
    set star [dict create error $message]
}
proc star {name} {
    if {[dict exists $::star error]} {
        error [dict get $::star error]
    }
    return [dict get $::star $name]
}
case design_bench_low_mode_hand {
    near [star l_low_nh] [expr {[star l_aa_1g6_nh] - [star m_1g6_nh] ** 2 / [star l_bb_1g6_nh]}] 0.01
} ok
case design_bench_high_mode_hand {
    near [star l_high_nh] [expr {[star l_bb_3g9_nh] - [star m_3g9_nh] ** 2 / [star l_aa_3g9_nh]}] 0.01
} ok
case design_bench_mid_mode_hand {
    set l_aa [star l_aa_2g6_nh]
    set l_bb [star l_bb_2g6_nh]
    set m [star m_2g6_nh]
    near [star l_mid_nh] [expr {($l_aa * $l_bb - $m * $m) / ($l_aa + $l_bb - 2 * $m)}] 0.01
} ok
# the matrix against the branches: L_AA is branch a and the trunk, L_BB
# branch b and the trunk, each with its coupling, to 1 %
case design_bench_matrix_from_branches {
    set a [star l_a_2g6_nh]
    set b [star l_b_2g6_nh]
    set v [star l_v_2g6_nh]
    set l_aa [expr {$a + $v + 2 * [star k_av_2g6] * sqrt($a * $v)}]
    set l_bb [expr {$b + $v + 2 * [star k_bv_2g6] * sqrt($b * $v)}]
    list [near [star l_aa_2g6_nh] $l_aa 0.01] [near [star l_bb_2g6_nh] $l_bb 0.01]
} {ok ok}
rejects design_bench_missing_mode {
    set text ""
    foreach tag {1g6 2g6 3g9} {
        foreach name [list l_a_${tag}_nh q_a_$tag l_b_${tag}_nh q_b_$tag l_v_${tag}_nh q_v_$tag l_aa_${tag}_nh l_bb_${tag}_nh] {
            append text "$name = 1.0\n"
        }
        foreach name [list k_ab_$tag k_av_$tag k_bv_$tag m_$tag\_nh] {
            append text "$name = -0.5\n"
        }
    }
    append text "l_low_nh = 6.0\nq_low = 4.9\nl_mid_nh = 0.72\nq_mid = 4.2\nl_high_nh = 0.82\n"
    spiral::figures $text star
} "spiral: q_high was printed 0 times, not once"

# trade: the choice of S_Z, the crossing shift and the width for a
# resistance
source [file join $root design trade.tcl]
proc trade_row {width power c1 c2 {stable 1}} {
    dict create widths [list sz $width sx 20 sy 20] power [list power_mw $power] c1 $c1 c2 $c2 stable $stable
}
case design_trade_least_power_order_one {
    dict get [trade::choose [list [trade_row 400 5.2 100 100] [trade_row 600 5.0 90 80]] 50] widths sz
} 600
case design_trade_least_power_order_two {
    dict get [trade::choose [list [trade_row 600 5.0 90 80] [trade_row 400 5.2 100 100]] 50] widths sz
} 600
case design_trade_reserve_just_missed {
    dict get [trade::choose [list [trade_row 400 5.2 100 100] [trade_row 600 5.0 90 49.9]] 50] widths sz
} 400
case design_trade_reserve_just_kept {
    dict get [trade::choose [list [trade_row 400 5.2 100 100] [trade_row 600 5.0 90 50.0]] 50] widths sz
} 600
case design_trade_unstable_skipped {
    dict get [trade::choose [list [trade_row 400 5.2 100 100] [trade_row 600 5.0 90 80 0]] 50] widths sz
} 400
case design_trade_fallback_most_capacitance {
    set chosen [trade::choose [list [trade_row 400 5.2 40 30] [trade_row 200 6.0 45 20]] 50]
    list [dict get $chosen widths sz] [dict get $chosen within]
} {400 0}
rejects design_trade_no_tank {trade::choose [list [dict create error none widths {sz 1}]] 50} \
    "trade: no width of S_Z gives a tank"

# the shift at 2 ohm, halfway in log between rows at 1 and 4 ohm whose
# crossings are 2.60 and 2.50 GHz against 2.60 at the reference
case design_trade_shift_hand {
    set row0 [dict create r_ohm 0.1 ports {ab {count 1 crossing_hz 2.6e9}}]
    set row1 [dict create r_ohm 1.0 ports {ab {count 1 crossing_hz 2.6e9}}]
    set row2 [dict create r_ohm 4.0 ports {ab {count 1 crossing_hz 2.5e9}}]
    near [trade::shift [dict create table [list $row0 $row1 $row2]] 2.0] [expr {100 * 0.05 / 2.6}] 1e-9
} ok
case design_trade_width_hand {
    set per_um [dict get $table parts switch_sxy ss ron_tank_ohm_um]
    near [expr {[trade::ron $table ss [trade::width_for $table ss 4.0 plain] plain]}] 4.0 1e-6
} ok

# a switch of each kind takes the figures of its own sets
case design_switch_kind_isolated {
    expr {[dict get [resonance::switch_per_um $table tt 1600 isolated] coff_ff_per_um]
        == [dict get $table parts isolated_sz_iso tt coff_ff_per_um]}
} 1
rejects design_switch_kind_unknown {resonance::switch_per_um $table tt 400 floating} "*floating*"

# integer widths between two recorded sets interpolate in log width: 65 um
# between tank_sy (60 um) and small (80 um)
case design_switch_interpolated_integers {
    set low [dict get $table parts switch_tank_sy tt coff_ff_per_um]
    set high [dict get $table parts switch_small tt coff_ff_per_um]
    set t [expr {log(65.0 / 60) / log(80.0 / 60)}]
    near [dict get [resonance::switch_per_um $table tt 65 plain] coff_ff_per_um] [expr {$low + $t * ($high - $low)}] 1e-12
} ok

# a link of 20 um lines: half the resistance of the recorded 10 um route
# and (84.03 * 20 + 141.04) / (84.03 * 10 + 141.04) of its capacitance
case design_link_width_hand {
    set wide [dict merge $targets {link {length 300 width 20 spacing 10}}]
    set r10 [lindex [resonance::link_figures $table $targets tt] 1]
    set r20 [lindex [resonance::link_figures $table $wide tt] 1]
    set c10 [resonance::load $table $targets $widths link tt 0 0]
    set c20 [resonance::load $table $wide $widths link tt 0 0]
    list [near $r20 [expr {$r10 / 2}] 1e-12] [near $c20 [expr {$c10 * (84.03 * 20 + 141.04) / (84.03 * 10 + 141.04)}] 1e-12]
} {ok ok}
case design_link_resistance_sheet_hand {
    set r [lindex [resonance::link_figures $table $targets tt] 1]
    near $r [expr {[dict get $table parts route tt r_ohm_per_mm] * 0.3}] 1e-12
} ok
