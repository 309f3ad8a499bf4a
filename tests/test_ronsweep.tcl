source [file join [file dirname [info script]] lib.tcl]
source [file join $root design ronsweep.tcl]

set cases [file join $root tests cases]
set build [expr {[info exists env(TILCO_BUILD)] ? $env(TILCO_BUILD) : [file join $root build]}]
set folder [file join $build tests ronsweep]
file delete -force $folder
file mkdir $folder

set pi [expr {acos(-1)}]

# complex arithmetic for the impedances by hand
proc cadd {x y} {
    list [expr {[lindex $x 0] + [lindex $y 0]}] [expr {[lindex $x 1] + [lindex $y 1]}]
}
proc cinv {x} {
    lassign $x re im
    set square [expr {$re * $re + $im * $im}]
    list [expr {$re / $square}] [expr {-$im / $square}]
}

# parallel L, R in series with L, and C, at f
proc tank_z {f l r c} {
    set omega [expr {2 * $::pi * $f}]
    cinv [cadd [list 0.0 [expr {$omega * $c}]] [cinv [list $r [expr {$omega * $l}]]]]
}

proc log_grid {start stop count} {
    set frequencies {}
    for {set index 0} {$index < $count} {incr index} {
        lappend frequencies [expr {$start * pow($stop / $start, double($index) / ($count - 1))}]
    }
    return $frequencies
}

# samples of tanks in series: each tank is {l r c}
proc series_samples {tanks} {
    set samples {}
    foreach f [log_grid 0.5e9 8e9 3000] {
        set z {0.0 0.0}
        foreach tank $tanks {
            set z [cadd $z [tank_z $f {*}$tank]]
        }
        lappend samples [list $f {*}$z]
    }
    return $samples
}

# crossings of synthetic samples: one parallel resonance, and two in series,
# whose series resonance between the peaks is a crossing too
set low_tank {4e-9 0.8 2.5e-12}
set high_tank {1e-9 0.4 1.67e-12}
case ronsweep_crossings_one_peak {
    dict get [ronsweep::crossings [series_samples [list $low_tank]]] count
} 1
case ronsweep_crossings_two_peaks {
    dict get [ronsweep::crossings [series_samples [list $low_tank $high_tank]]] count
} 3

# the crossing taken is the one nearest the larger peak, in both orders
set low_peak_hz [expr {1 / (2 * $pi * sqrt(4e-9 * 2.5e-12))}]
set high_peak_hz [expr {1 / (2 * $pi * sqrt(1e-9 * 1.67e-12))}]
case ronsweep_crossings_takes_larger_low_peak {
    set figures [ronsweep::crossings [series_samples [list $low_tank {1e-9 4.0 1.67e-12}]]]
    near [dict get $figures crossing_hz] $low_peak_hz 0.01
} ok
case ronsweep_crossings_takes_larger_high_peak {
    set figures [ronsweep::crossings [series_samples [list {4e-9 8.0 2.5e-12} $high_tank]]]
    near [dict get $figures crossing_hz] $high_peak_hz 0.01
} ok

rejects ronsweep_crossings_none_fails {
    set samples {}
    foreach f [log_grid 0.5e9 8e9 100] {
        lappend samples [list $f 1.0 [expr {2 * $pi * $f * 1e-9}]]
    }
    ronsweep::crossings $samples
} "ronsweep: the phase has no zero-crossing*"
rejects ronsweep_crossings_falling_frequency {
    ronsweep::crossings {{2e9 1.0 1.0} {1e9 1.0 -1.0}}
} "*do not rise in frequency*"
# a flip of the phase where |Z| is just under and just over 1e-6 of the peak
proc flipped {fraction} {
    set samples {{1e9 1.0 1.0} {2e9 1.0 1000.0}}
    lappend samples [list 3e9 0.0 [expr {-1000.0 * $fraction}]] {4e9 1.0 1000.0} {5e9 1.0 -1.0}
}
case ronsweep_crossings_negligible_flip {
    dict get [ronsweep::crossings [flipped 0.99e-6]] count
} 1
case ronsweep_crossings_small_flip {
    dict get [ronsweep::crossings [flipped 1.01e-6]] count
} 3

rejects ronsweep_crossings_negative_real {
    set samples {}
    foreach sample [series_samples [list $low_tank]] {
        lassign $sample f re im
        lappend samples [list $f [expr {-$re}] [expr {-$im}]]
    }
    ronsweep::crossings $samples
} "*negative real part at *"
rejects ronsweep_crossings_too_few {
    ronsweep::crossings {{2e9 1.0 1.0}}
} "*too few for a crossing*"

# tables for the limits: ROW resistance port {count crossing_hz peak_ohm} ...
proc row {resistance args} {
    set ports {}
    foreach {port figures} $args {
        lassign $figures count crossing peak
        dict set ports $port [dict create count $count crossings [list $crossing] crossing_hz $crossing peak_ohm $peak]
    }
    return [dict create r_ohm $resistance ports $ports]
}
proc table {counts_a counts_b} {
    set rows {}
    foreach resistance {0.1 1 10 100 1000 10000} a $counts_a b $counts_b {
        lappend rows [row $resistance a [list $a 2.6e9 200] b [list $b 2.6e9 200]]
    }
    return $rows
}
proc limit {table name} {
    set result [ronsweep::limits $table]
    list [dict get $result $name] [dict get $result ${name}_limit_ohm]
}

# the smaller limit over the ports, in both orders
case ronsweep_stability_port_a_first {
    limit [table {1 1 3 3 3 3} {1 1 1 1 3 3}] stability
} {limit 1.0}
case ronsweep_stability_port_b_first {
    limit [table {1 1 1 1 3 3} {1 1 3 3 3 3}] stability
} {limit 1.0}
proc shifted {port_a port_b} {
    set rows {}
    foreach resistance {0.1 1 10 100} a $port_a b $port_b {
        lappend rows [row $resistance a [list 1 {*}$a] b [list 1 {*}$b]]
    }
    return $rows
}
case ronsweep_sizing_port_a_first {
    limit [shifted {{2.6e9 200} {2.6e9 200} {2.7e9 200} {2.7e9 200}} \
        {{2.6e9 200} {2.6e9 200} {2.6e9 200} {2.6e9 100}}] sizing
} {limit 1.0}
case ronsweep_sizing_port_b_first {
    limit [shifted {{2.6e9 200} {2.6e9 200} {2.6e9 200} {2.6e9 100}} \
        {{2.6e9 200} {2.6e9 200} {2.7e9 200} {2.7e9 200}}] sizing
} {limit 1.0}

# every smaller resistance must leave one crossing too
case ronsweep_stability_first_failure {
    limit [table {1 1 3 1 1 1} {1 1 1 1 1 1}] stability
} {limit 1.0}
case ronsweep_stability_two_crossings {
    limit [table {1 2 2 2 2 2} {1 1 1 1 1 1}] stability
} {limit 0.1}
case ronsweep_stability_none {
    limit [table {1 1 1 1 1 1} {1 1 1 1 1 1}] stability
} {none Inf}
case ronsweep_stability_reference_fails {
    limit [table {3 3 3 3 3 3} {1 1 1 1 1 1}] stability
} {below 0.0}

# just inside and just past the crossing and peak limits, both ways
proc sized_at {crossing peak} {
    limit [list [row 0.1 a {1 2.6e9 200}] [row 1 a [list 1 $crossing $peak]]] sizing
}
case ronsweep_sizing_crossing_inside_high {sized_at [expr {2.6e9 * 1.0049}] 200} {none Inf}
case ronsweep_sizing_crossing_past_high {sized_at [expr {2.6e9 * 1.0051}] 200} {limit 0.1}
case ronsweep_sizing_crossing_inside_low {sized_at [expr {2.6e9 * 0.9951}] 200} {none Inf}
case ronsweep_sizing_crossing_past_low {sized_at [expr {2.6e9 * 0.9949}] 200} {limit 0.1}
case ronsweep_sizing_peak_inside_high {sized_at 2.6e9 [expr {200 * 1.119}]} {none Inf}
case ronsweep_sizing_peak_past_high {sized_at 2.6e9 [expr {200 * 1.121}]} {limit 0.1}
case ronsweep_sizing_peak_inside_low {sized_at 2.6e9 [expr {200 * 0.881}]} {none Inf}
case ronsweep_sizing_peak_past_low {sized_at 2.6e9 [expr {200 * 0.879}]} {limit 0.1}

# bisection between the rows, against a threshold set by hand
proc threshold_row {resistance limit step} {
    row $resistance a [list [expr {$resistance <= 37.5 ? 1 : 3}] 2.6e9 200]
}
case ronsweep_limits_bisect {
    set rows {}
    foreach resistance {0.1 1 10 100} {
        lappend rows [threshold_row $resistance stability 0]
    }
    set result [ronsweep::limits $rows threshold_row 20]
    list [dict get $result stability_bracket_ohm] [near [dict get $result stability_limit_ohm] 37.5 1e-5] \
        [expr {[dict get $result stability_limit_ohm] <= 37.5}]
} {{10.0 100.0} ok 1}

# a port without a crossing fails both limits, and breaks the reference
proc no_crossing {port_a port_b} {
    set rows {}
    foreach resistance {0.1 1 10} a $port_a b $port_b {
        set ports {}
        foreach port {a b} count [list $a $b] {
            if {$count} {
                dict set ports $port {count 1 crossings 2.6e9 crossing_hz 2.6e9 peak_ohm 200}
            } else {
                dict set ports $port {count 0 crossings {} crossing_hz {} peak_ohm {}}
            }
        }
        lappend rows [dict create r_ohm $resistance ports $ports]
    }
    return $rows
}
case ronsweep_limits_lost_crossing {
    set result [ronsweep::limits [no_crossing {1 1 1} {1 1 0}]]
    list [dict get $result stability_limit_ohm] [dict get $result sizing_limit_ohm]
} {1.0 1.0}
rejects ronsweep_limits_reference_without_crossing {
    ronsweep::limits [no_crossing {1 1 1} {0 1 1}]
} "ronsweep: port b shows no crossing at the reference 0.1 ohm, so the tank is broken"
rejects ronsweep_limits_falling_resistance {
    ronsweep::limits [list [row 1 a {1 2.6e9 200}] [row 0.1 a {1 2.6e9 200}]]
} "*does not rise in resistance*"
rejects ronsweep_limits_port_missing {
    ronsweep::limits [list [row 0.1 a {1 2.6e9 200} b {1 2.6e9 200}] [row 1 a {1 2.6e9 200}]]
} "*other ports than the reference*"

# the AC data of two runs of the low mode
set data "frequency z_a_re z_a_im\n 5.0e+08 1.0 2.0\n 8.0e+09 1.0 -2.0\n frequency z_a_re z_a_im\n 5.0e+08 1.5 2.5\n 8.0e+09 1.5 -2.5\n"
case ronsweep_parse_two_runs {
    set runs [ronsweep::parse $data low 2]
    list [llength $runs] [dict get [lindex $runs 1] a]
} {2 {{5.0e+08 1.5 2.5} {8.0e+09 1.5 -2.5}}}
rejects ronsweep_parse_garbled_line {
    ronsweep::parse [string map {"1.5 -2.5" "1.5 -2.5x"} $data] low 2
} "ronsweep: cannot read line 6 of the AC data: '8.0e+09 1.5 -2.5x'"
rejects ronsweep_parse_short_line {
    ronsweep::parse [string map {"1.5 -2.5" "1.5"} $data] low 2
} "ronsweep: cannot read line 6 *"
rejects ronsweep_parse_foreign_line {
    ronsweep::parse [string map {" 5.0e+08 1.5 2.5" "Error: no such vector z_a_re"} $data] low 2
} "ronsweep: cannot read line 5 *"
rejects ronsweep_parse_data_before_header {
    ronsweep::parse " 5.0e+08 1.0 2.0\n$data" low 3
} "ronsweep: cannot read line 1 *"
rejects ronsweep_parse_missing_run {
    ronsweep::parse $data low 3
} "ronsweep: the AC data holds 2 runs, not 3"
rejects ronsweep_parse_short_span {
    ronsweep::parse [string map {8.0e+09 7.0e+09} $data] low 2
} "*does not span*"

# tank files
set double [ronsweep::read_tank [file join $cases ronsweep_double.tcl]]
rejects ronsweep_tank_garbled {
    ronsweep::read_tank [file join $cases ronsweep_garbled.tcl]
} "ronsweep: cannot read the tank file *ronsweep_garbled.tcl: *"
rejects ronsweep_tank_missing_key {
    ronsweep::read_tank [file join $cases ronsweep_missing.tcl]
} "ronsweep: the tank has no l_v"
rejects ronsweep_tank_missing_file {
    ronsweep::read_tank [file join $cases ronsweep_none.tcl]
} "*does not exist"
rejects ronsweep_tank_missing_capacitance {
    ronsweep::check_tank [dict remove $double modes]
} "ronsweep: the tank has no low.c_a"
rejects ronsweep_tank_not_number {
    ronsweep::check_tank [dict replace $double r_b 1.0x]
} "ronsweep: r_b is '1.0x', not a number"
rejects ronsweep_tank_negative_inductance {
    ronsweep::check_tank [dict replace $double l_b -0.1]
} "ronsweep: l_b is -0.1, below zero"
rejects ronsweep_tank_negative_capacitance {
    set broken $double
    dict set broken modes high c_b -0.01
    ronsweep::check_tank $broken
} "ronsweep: high.c_b is -0.01, below zero"
rejects ronsweep_tank_coupling_past_one {
    ronsweep::check_tank [dict replace $double k_ab 1.0]
} "ronsweep: k_ab is 1.0, outside -1 to 1"

# A parallel RLC: port A alone (no B or supply branch) with loss in series
# with L; its phase crosses zero where omega^2 = 1/(L C) - (R/L)^2 and |Z|
# there is (omega L)^2/R (1 + (R/(omega L))^2)^0.5.
set rlc {l_a 5.0 l_b 0 l_v 0 k_ab 0 k_av 0 k_bv 0 r_a 1.5 r_b 0 r_v 0 link {l_nh 0 r_ohm 0}
    modes {low {c_a 2.0 c_b 0} mid {c_a 2.0 c_b 0} high {c_a 2.0 c_b 0}}}
if {[catch {lindex [ronsweep::run [ronsweep::check_tank $rlc] low {0.1} [file join $folder rlc] rlc] 0} rlc_row]} {
    set rlc_row [dict create error $rlc_row]
}
proc figure {row port name} {
    if {[dict exists $row error]} {
        error [dict get $row error]
    }
    return [dict get $row ports $port $name]
}
set omega [expr {sqrt(1 / (5e-9 * 2e-12) - (1.5 / 5e-9) ** 2)}]
case ronsweep_rlc_crossing {
    list [near [figure $rlc_row a crossing_hz] [expr {$omega / (2 * $pi)}] 0.001] \
        [near [figure $rlc_row a crossing_hz] [expr {1 / (2 * $pi * sqrt(5e-9 * 2e-12))}] 0.001]
} {ok ok}
case ronsweep_rlc_peak {
    set reactance [expr {$omega * 5e-9}]
    near [figure $rlc_row a peak_ohm] [expr {$reactance ** 2 / 1.5 * sqrt(1 + (1.5 / $reactance) ** 2)}] 0.005
} ok

# A coupled star at Q 100. With the switch nearly a short, the modes see the
# port matrix: L_AA - M^2/L_BB with C_a (low), L_BB - M^2/L_AA with C_b
# (high) and (L_AA L_BB - M^2)/(L_AA + L_BB - 2M) with C_a + C_b (mid). The
# inductors run from the ports to the supply, so
# M = L_v + k_ab (L_a L_b)^0.5 + k_av (L_a L_v)^0.5 + k_bv (L_b L_v)^0.5.
set q_omega [expr {2 * $pi * 2.6 / 100}]
set coupled [dict create l_a 5.0 l_b 1.5 l_v 1.0 k_ab 0.1 k_av -0.3 k_bv 0.2 \
    r_a [expr {$q_omega * 5.0}] r_b [expr {$q_omega * 1.5}] r_v [expr {$q_omega * 1.0}] link {l_nh 0 r_ohm 0} \
    modes {low {c_a 2.0 c_b 1.0} mid {c_a 1.5 c_b 0.8} high {c_a 2.0 c_b 1.2}}]
set l_aa [expr {5.0 + 1.0 + 2 * -0.3 * sqrt(5.0)}]
set l_bb [expr {1.5 + 1.0 + 2 * 0.2 * sqrt(1.5)}]
set mutual [expr {1.0 + 0.1 * sqrt(7.5) - 0.3 * sqrt(5.0) + 0.2 * sqrt(1.5)}]
proc resonance {l_nh c_pf} {
    expr {1 / (2 * $::pi * sqrt($l_nh * $c_pf * 1e-21))}
}
set modes [dict create \
    low [list a [resonance [expr {$l_aa - $mutual ** 2 / $l_bb}] 2.0]] \
    mid [list a [resonance [expr {($l_aa * $l_bb - $mutual ** 2) / ($l_aa + $l_bb - 2 * $mutual)}] 2.3]] \
    high [list b [resonance [expr {$l_bb - $mutual ** 2 / $l_aa}] 1.2]]]
dict for {mode expected} $modes {
    lassign $expected port hand
    case ronsweep_coupled_$mode {
        set row [lindex [ronsweep::run [ronsweep::check_tank $coupled] $mode {0.1} [file join $folder coupled] $mode] 0]
        if {$mode eq "mid"} {
            set mid_row $row
        }
        list [figure $row $port count] [near [figure $row $port crossing_hz] $hand 0.001]
    } {1 ok}
}

# both ports driven in phase see the port's own impedance while S_Z is a
# short
case ronsweep_inphase_matches_port {
    list [near [figure $mid_row ab crossing_hz] [figure $mid_row a crossing_hz] 0.0005] \
        [near [figure $mid_row ab peak_ohm] [figure $mid_row a peak_ohm] 0.01]
} {ok ok}

# With port B joined to the centre (no L_b), S_Z and its link put
# L_p = L_a parallel L_link between A and the centre, which has C_b and
# L_v to the supply. Port A then has poles at the two modes of that ladder
# and a zero at omega^2 = (L_p + L_v)/(L_p L_v C_b).
set ladder {l_a 4.0 l_b 0 l_v 3.0 k_ab 0 k_av 0 k_bv 0 r_a 0 r_b 0 r_v 0 link {l_nh 2.0 r_ohm 0}
    modes {low {c_a 2.0 c_b 1.0} mid {c_a 2.0 c_b 1.0} high {c_a 2.0 c_b 1.0}}}
proc two_modes {l_a l_ab l_b c_a c_b} {
    set g11 [expr {1 / $l_a + 1 / $l_ab}]
    set g22 [expr {1 / $l_b + 1 / $l_ab}]
    set g12 [expr {-1 / $l_ab}]
    set a [expr {$c_a * $c_b}]
    set b [expr {-($g11 * $c_b + $g22 * $c_a)}]
    set c [expr {$g11 * $g22 - $g12 ** 2}]
    set found {}
    foreach sign {-1 1} {
        lappend found [expr {sqrt((-$b + $sign * sqrt($b ** 2 - 4 * $a * $c)) / (2 * $a)) / (2 * $::pi)}]
    }
    return $found
}
case ronsweep_link_crossings {
    set l_p [expr {4.0 * 2.0 / 6.0 * 1e-9}]
    lassign [two_modes Inf $l_p 3e-9 2e-12 1e-12] first third
    set second [expr {sqrt(($l_p + 3e-9) / ($l_p * 3e-9 * 1e-12)) / (2 * $pi)}]
    set row [lindex [ronsweep::run [ronsweep::check_tank $ladder] mid {0.1} [file join $folder link] mid] 0]
    set found [figure $row a crossings]
    list [llength $found] [near [lindex $found 0] $first 0.001] [near [lindex $found 1] $second 0.001] \
        [near [lindex $found 2] $third 0.001]
} {3 ok ok ok}

# The double tank in the low mode. With S_X open, port B resonates on its
# own at omega_B^2 = 1/((L_b par L_k) C_b) and the link L_k couples it to
# port A. Seen from A, the B resonator adds Im(Z_B)/X_k^2 to the
# susceptance, at most 1/(2 G X_k^2) with G = 1/(2R) the conductance of
# S_X, so a second pair of crossings appears once R exceeds
# B_A(omega_B) X_k^2, where B_A is the susceptance of port A alone. The
# form holds while X_k is large against the B resonator.
set delta {l_a 8e-9 l_b 2e-9 l_k 10e-9 c_a 2e-12 c_b 1e-12}
dict with delta {
    set omega_b [expr {1 / sqrt($l_b * $l_k / ($l_b + $l_k) * $c_b)}]
    set susceptance [expr {$omega_b * $c_a - 1 / ($omega_b * $l_a * $l_k / ($l_a + $l_k))}]
    set hand_limit [expr {$susceptance * ($omega_b * $l_k) ** 2}]
    set open_modes [two_modes $l_a $l_k $l_b $c_a $c_b]
}
if {[catch {ronsweep::sweep $double low [file join $folder double]} double_low]} {
    set double_low [dict create error $double_low]
}
proc result {result name} {
    if {[dict exists $result error]} {
        error [dict get $result error]
    }
    return [dict get $result $name]
}

# the same tank by hand (a ladder, no coupling), counted on the same
# frequencies as the AC runs
proc ladder_count {tank resistance} {
    set samples {}
    dict with tank {}
    set frequencies [log_grid 0.5e9 8e9 [expr {int(2500 * log10(16)) + 1}]]
    foreach f $frequencies {
        set omega [expr {2 * $::pi * $f}]
        set y_b [list [expr {1 / (2.0 * $resistance)}] [expr {$omega * [dict get $modes low c_b] * 1e-12}]]
        set z [cadd [list $r_b [expr {$omega * $l_b * 1e-9}]] [cinv $y_b]]
        set z [cinv [cadd [cinv $z] [cinv [list $r_v [expr {$omega * $l_v * 1e-9}]]]]]
        set z [cadd [list $r_a [expr {$omega * $l_a * 1e-9}]] $z]
        set z [cinv [cadd [list 0.0 [expr {$omega * [dict get $modes low c_a] * 1e-12}]] [cinv $z]]]
        lappend samples [list $f {*}$z]
    }
    dict get [ronsweep::crossings $samples] count
}
case ronsweep_double_limit_by_ladder {
    set limit [result $double_low stability_limit_ohm]
    list [ladder_count $double [expr {$limit * 0.99}]] [ladder_count $double [expr {$limit * 1.01}]]
} {1 3}
case ronsweep_double_limit_by_hand {
    near [result $double_low stability_limit_ohm] $hand_limit 0.05
} ok

# at 100 kohm the crossings are the two modes of the open tank and, between
# them, the zero at omega_B
case ronsweep_double_open_crossings {
    set found [dict get [lindex [result $double_low table] end] ports a crossings]
    list [llength $found] [near [lindex $found 0] [lindex $open_modes 0] 0.001] \
        [near [lindex $found 1] [expr {$omega_b / (2 * $pi)}] 0.001] [near [lindex $found 2] [lindex $open_modes 1] 0.001]
} {3 ok ok ok}

# the same tank with 0.1 pF on port B in the low mode, from the command line
case ronsweep_single_no_limit {
    set text [exec tclsh [file join $root design ronsweep.tcl] [file join $cases ronsweep_single.tcl] \
        [file join $folder single]]
    regexp -all -line {^low stability_limit = no limit up to 100 kohm$} $text
} 1
rejects ronsweep_command_garbled_tank {
    exec tclsh [file join $root design ronsweep.tcl] [file join $cases ronsweep_garbled.tcl] [file join $folder garbled]
} "ronsweep: cannot read the tank file*"

# a tank without capacitance on port A has no crossing at the reference
rejects ronsweep_reference_without_crossing {
    set broken $double
    dict set broken modes low c_a 0
    ronsweep::sweep $broken low [file join $folder broken]
} "ronsweep: port a shows no crossing at the reference 0.1 ohm, so the tank is broken (mode low)"

rejects ronsweep_ngspice_error {
    rename ronsweep::deck ronsweep::good_deck
    proc ronsweep::deck {args} {
        string map {".control" "xbroken a_p_a a_n_a nosuchcell\n.control"} [ronsweep::good_deck {*}$args]
    }
    set failed [catch {ronsweep::run $double low {0.1} [file join $folder error] error} message]
    rename ronsweep::deck {}
    rename ronsweep::good_deck ronsweep::deck
    if {$failed} {error $message}
} "ronsweep: ngspice reported *"

rejects ronsweep_folder_with_space {
    ronsweep::run $double low {0.1} [file join $folder "with space"] space
} "*holds a space*"

# auto_execok keeps what it found, so its entry is dropped on both sides
rejects ronsweep_missing_ngspice {
    set saved $env(PATH)
    set env(PATH) [file join $folder empty]
    unset -nocomplain ::auto_execs(ngspice)
    set failed [catch {ronsweep::run $double low {0.1} [file join $folder none] none} message]
    set env(PATH) $saved
    unset -nocomplain ::auto_execs(ngspice)
    if {$failed} {error $message}
} "ronsweep: ngspice is not on the PATH"
