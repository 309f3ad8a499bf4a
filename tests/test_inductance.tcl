source [file join [file dirname [info script]] lib.tcl]
source [file join $root model inductance.tcl]

# ok when value is within the relative tolerance of expected, else both numbers
proc near {value expected tolerance} {
    set deviation [expr {($value - $expected) / double($expected)}]
    if {abs($deviation) <= $tolerance} {
        return ok
    }
    return [format "%.7g against %.7g (%+.4f %%)" $value $expected [expr {100.0 * $deviation}]]
}

# met5 and met4 as used below: centre height and thickness in um
set met5 {6.0011 1.26}
set met4 {4.4436 0.845}

# a thin filament along x at height 6 um
proc filament {x0 x1 y} {
    list $x0 $y $x1 $y 6.0 0.01 0.01
}

# self inductance

# Hand calculation for l 100, w 10, t 1.26: w + t = 11.26, ln(200 / 11.26)
# = 2.877061, (w + t) / 3l = 0.037533, so 2e-13 * 100 * 3.415084 = 68.3017 pH.
case inductance_self_hand_met5 {
    near [inductance::self_piece 100 10 1.26] 68.3017e-12 1e-3
} ok

# Hand calculation for l 1000, w 2, t 0.845: ln(2000 / 2.845) = 6.555339,
# (w + t) / 3l = 0.000948, so 2e-13 * 1000 * 7.056778 = 1.411356 nH.
case inductance_self_hand_met4_long {
    near [inductance::self_piece 1000 2 0.845] 1.411356e-9 1e-3
} ok

# Two collinear halves and their mutual term rebuild the whole bar. A factor
# of two in either formula moves the sum by 8 % or more.
case inductance_self_split_bar {
    set half [inductance::self_piece 100 10 1.26]
    set mutual [inductance::mutual {0 0 100 0 6 10 1.26} {100 0 200 0 6 10 1.26}]
    near [expr {2 * $half + 2 * $mutual}] [inductance::self_piece 200 10 1.26] 0.01
} ok

rejects inductance_self_rejects_garbled_length {
    inductance::self_piece 1O0 10 1.26
} "inductance::self_piece: length is '1O0', not a number"
rejects inductance_self_rejects_zero_width {
    inductance::self_piece 100 0 1.26
} "inductance::self_piece: width is 0, not positive"
rejects inductance_self_rejects_negative_thickness {
    inductance::self_piece 100 10 -1.26
} "inductance::self_piece: thickness is -1.26, not positive"
rejects inductance_self_rejects_infinite_length {
    inductance::self_piece Inf 10 1.26
} "inductance::self_piece: length is 'Inf', not a number"

# mutual inductance of parallel pieces

# Hand calculation from Grover's formula for two filaments of 100 um side by
# side at 12 um: asinh(100 / 12) = 2.816991, sqrt(100^2 + 12^2) = 100.717426,
# so 2e-13 * (281.699143 - 100.717426 + 12) = 38.5963 pH.
case inductance_mutual_hand_filaments {
    near [inductance::mutual [filament 0 100 0] [filament 0 100 12]] 38.5963e-12 1e-3
} ok

# The same pair as 10 um bars. Greenhouse's series for w/d = 10/12 sums to
# 0.0578704 + 0.0080376 + 0.0019935 + 0.0006460 + 0.0002447 = 0.0687921,
# so GMD = 12 * exp(-0.0687921) = 11.202249 um, and Grover's formula at that
# distance gives 39.8219 pH.
case inductance_mutual_hand_side_bars {
    near [inductance::mutual {0 0 100 0 6 10 1.26} {0 12 100 12 6 10 1.26}] 39.8219e-12 1e-3
} ok

# Unequal widths take the centre distance, so they match the filaments.
case inductance_mutual_unequal_widths_centre_distance {
    near [inductance::mutual {0 0 100 0 6 10 1.26} {0 12 100 12 6 8 1.26}] 38.5963e-12 1e-3
} ok

# Hand calculation for filaments 0 to 100 and 50 to 150 at 12 um. With
# F(x) = x asinh(x/d) - sqrt(x^2 + d^2), F(150) = 332.591565 and
# F(50) = 55.298264, and the four terms reduce to 1e-13 * (F(150) - F(50))
# = 27.7293 pH.
case inductance_mutual_hand_offset_overlapping {
    near [inductance::mutual [filament 0 100 0] [filament 50 150 12]] 27.7293e-12 1e-3
} ok

# Filaments 0 to 100 and 150 to 200 at 12 um: F(100) = 180.981717 and
# F(200) = 501.131660, so 1e-13 * (F(50) + F(200) - F(100) - F(150))
# = 4.28566 pH.
case inductance_mutual_hand_offset_apart {
    near [inductance::mutual [filament 0 100 0] [filament 150 200 12]] 4.28566e-12 1e-3
} ok
case inductance_mutual_hand_offset_apart_swapped {
    near [inductance::mutual [filament 150 200 12] [filament 0 100 0]] 4.28566e-12 1e-3
} ok

# met4 under met5, 100 um, both 10 um wide, one over the other: the strips'
# mean distance at h = 6.0011 - 4.4436 = 1.5575 um is
# ln g = (1 - h^2/a^2) ln(a^2 + h^2) / 2 + (h^2/a^2) ln h + 2 (h/a) atan(a/h) - 3/2
#      = 2.258420 + 0.010748 + 0.441171 - 1.5 = 1.210339, g = 3.35463 um;
# asinh(100 / 3.35463) = 4.088263, sqrt(100^2 + 3.35463^2) = 100.056251, so
# 2e-13 * (408.826300 - 100.056251 + 3.35463) = 62.4249 pH. Filaments at the
# centres (d = 1.5575 um) would give 77.4150 pH, above either self term.
case inductance_mutual_hand_met4_under_met5 {
    lassign $met5 z5 t5
    lassign $met4 z4 t4
    near [inductance::mutual [list 0 0 100 0 $z5 10 $t5] [list 0 0 100 0 $z4 10 $t4]] 62.4249e-12 1e-3
} ok
case inductance_stacked_gmd_hand {
    near [inductance::stacked_gmd 1.5575 0 10 10] 3.35463 1e-4
} ok
# the strips' mean distance tends to the line's own, 0.22313 w, as h goes to 0,
# and to the centre distance far apart
case inductance_stacked_gmd_touching {
    near [inductance::stacked_gmd 1e-9 0 24 24] [expr {24 * exp(-1.5)}] 1e-6
} ok
case inductance_stacked_gmd_far {
    near [inductance::stacked_gmd 1000 3 10 4] [expr {hypot(1000, 3)}] 1e-5
} ok
# a stacked pair couples below one, so the pair's matrix is positive definite
case inductance_stacked_twins_below_unity {
    lassign $met5 z5 t5
    lassign $met4 z4 t4
    set upper [list 0 0 400 0 $z5 24 $t5]
    set lower [list 0 0 400 0 $z4 24 $t4]
    set k [expr {[inductance::mutual $upper $lower]
        / sqrt([inductance::self_piece 400 24 $t5] * [inductance::self_piece 400 24 $t4])}]
    expr {$k > 0.9 && $k < 1.0}
} 1
# a met4 strip beside a met5 strip, apart in plan, keeps the centre distance:
# d = hypot(20, 1.5575) = 20.060553, asinh(100 / d) = 2.309474,
# sqrt(100^2 + d^2) = 101.992283, so 2e-13 * (230.947412 - 101.992283 +
# 20.060553) = 29.8031 pH
case inductance_mutual_offset_layers_centre_distance {
    lassign $met5 z5 t5
    lassign $met4 z4 t4
    near [inductance::mutual [list 0 0 100 0 $z5 10 $t5] [list 0 20 100 20 $z4 10 $t4]] 29.8031e-12 1e-4
} ok

case inductance_mutual_antiparallel_negative {
    set same [inductance::mutual [filament 0 100 0] [filament 0 100 12]]
    set opposite [inductance::mutual [filament 0 100 0] [filament 100 0 12]]
    list [expr {$opposite == -$same}] [expr {$opposite < 0}]
} {1 1}
case inductance_mutual_both_reversed_positive {
    expr {[inductance::mutual [filament 100 0 0] [filament 100 0 12]]
        == [inductance::mutual [filament 0 100 0] [filament 0 100 12]]}
} 1
case inductance_mutual_perpendicular_zero {
    inductance::mutual {0 0 100 0 6 10 1.26} {50 10 50 110 6 10 1.26}
} 0.0
case inductance_mutual_perpendicular_crossing_zero {
    inductance::mutual {0 0 100 0 6 10 1.26} {50 -50 50 50 4.4436 10 0.845}
} 0.0

# swapping the pieces gives the same number to the last bit
case inductance_mutual_swap_equal_lengths {
    set a {0 0 100 0 6 10 1.26}
    set b {0 12 100 12 6 10 1.26}
    expr {[inductance::mutual $a $b] == [inductance::mutual $b $a]}
} 1
case inductance_mutual_swap_unequal_lengths {
    set a {0 0 100 0 6 10 1.26}
    set b {130 -17 37.5 -17 4.4436 4 0.845}
    set forward [inductance::mutual $a $b]
    set backward [inductance::mutual $b $a]
    list [expr {$forward == $backward}] [expr {$forward < 0}]
} {1 1}
case inductance_mutual_swap_unequal_lengths_along_y {
    set a {3.3 -20 3.3 71.1 6.0011 7 1.26}
    set b {-9.1 5 -9.1 33.3 6.0011 7 1.26}
    expr {[inductance::mutual $a $b] == [inductance::mutual $b $a]}
} 1

# collinear pieces use the GMD of the section and may touch but not overlap
case inductance_mutual_collinear_touching {
    set a {0 0 100 0 6 10 1.26}
    set b {100 0 150 0 6 10 1.26}
    set forward [inductance::mutual $a $b]
    list [expr {$forward > 0}] [expr {$forward == [inductance::mutual $b $a]}]
} {1 1}
rejects inductance_mutual_rejects_collinear_overlap {
    inductance::mutual {0 0 100 0 6 10 1.26} {99.995 0 150 0 6 10 1.26}
} "inductance::mutual: pieces {0 0 100 0 6 10 1.26} and {99.995 0 150 0 6 10 1.26} overlap over *"
case inductance_mutual_side_bars_touching {
    expr {[inductance::mutual {0 0 100 0 6 10 1.26} {0 10 100 10 6 10 1.26}] > 0}
} 1
rejects inductance_mutual_rejects_side_bars_overlap {
    inductance::mutual {0 0 100 0 6 10 1.26} {0 9.995 100 9.995 6 10 1.26}
} "inductance::mutual: pieces * overlap over 100.0 um"

# bad pieces
rejects inductance_mutual_rejects_diagonal {
    inductance::mutual {0 0 100 100 6 10 1.26} {0 12 100 12 6 10 1.26}
} "inductance::mutual: piece {0 0 100 100 6 10 1.26} is diagonal, not along x or y"
rejects inductance_mutual_rejects_zero_length {
    inductance::mutual {0 0 100 0 6 10 1.26} {5 12 5 12 6 10 1.26}
} "inductance::mutual: piece {5 12 5 12 6 10 1.26} has zero length"
rejects inductance_mutual_rejects_garbled_coordinate {
    inductance::mutual {0 0 1O0 0 6 10 1.26} {0 12 100 12 6 10 1.26}
} "inductance::mutual: x1 of piece {0 0 1O0 0 6 10 1.26} is '1O0', not a number"
rejects inductance_mutual_rejects_zero_width {
    inductance::mutual {0 0 100 0 6 10 1.26} {0 12 100 12 6 0 1.26}
} "inductance::mutual: width of piece {0 12 100 12 6 0 1.26} is 0, not positive"
rejects inductance_mutual_rejects_missing_field {
    inductance::mutual {0 0 100 0 6 10} {0 12 100 12 6 10 1.26}
} "inductance::mutual: piece '0 0 100 0 6 10' is not {x0 y0 x1 y1 z width thickness}"

# segment matrix

# a C-shaped half turn and a straight return below it
set half_turn {{0 0 100 0 6 10 1.26} {100 0 100 100 6 10 1.26} {100 100 0 100 6 10 1.26}}
set return_line {{0 -12 100 -12 6 10 1.26}}

case inductance_segment_matrix_composed {
    set matrix [inductance::segment_matrix [list $half_turn $return_line]]
    set top [lindex $half_turn 2]
    set bottom [lindex $half_turn 0]
    set own [expr {2 * [inductance::self_piece 100 10 1.26] + [inductance::self_piece 100 10 1.26]
        + 2 * [inductance::mutual $bottom $top]}]
    set between [expr {[inductance::mutual $bottom [lindex $return_line 0]]
        + [inductance::mutual $top [lindex $return_line 0]]}]
    list [near [lindex $matrix 0 0] $own 1e-12] [near [lindex $matrix 0 1] $between 1e-12] \
        [expr {[lindex $matrix 0 1] == [lindex $matrix 1 0]}] \
        [near [lindex $matrix 1 1] [inductance::self_piece 100 10 1.26] 1e-12]
} {ok ok 1 ok}

# one segment per piece, reduced with every sign +1, equals one segment
case inductance_segment_matrix_split_spiral {
    lassign $met5 z t
    set pieces [inductance::square_spiral 3 200 10 2 $z $t]
    set whole [lindex [inductance::segment_matrix [list $pieces]] 0 0]
    set path {}
    set segments {}
    foreach piece $pieces {
        lappend path [list [llength $segments] 1]
        lappend segments [list $piece]
    }
    set reduced [inductance::reduce [inductance::segment_matrix $segments] [list $path]]
    near [lindex $reduced 0 0] $whole 1e-12
} ok

rejects inductance_segment_matrix_rejects_empty_segment {
    inductance::segment_matrix [list $half_turn {}]
} "inductance::segment_matrix: segment 1 has no pieces"
rejects inductance_segment_matrix_rejects_diagonal {
    inductance::segment_matrix [list $half_turn {{0 -12 100 -20 6 10 1.26}}]
} "inductance::segment_matrix: piece {0 -12 100 -20 6 10 1.26} is diagonal*"
rejects inductance_segment_matrix_rejects_overlap {
    inductance::segment_matrix [list {{0 0 100 0 6 10 1.26} {50 0 150 0 6 10 1.26}}]
} "inductance::segment_matrix: pieces {0 0 100 0 6 10 1.26} and {50 0 150 0 6 10 1.26} overlap over 50.0 um"

# branches and coupling

# Hand calculation for M = {{4 1} {1 9}}: the series branch 0+ 1+ gives
# 4 + 9 + 2 = 15, the branch 0+ 1- gives 4 + 9 - 2 = 11, and between them
# 4 - 1 + 1 - 9 = -5.
case inductance_reduce_hand {
    inductance::reduce {{4 1} {1 9}} {{{0 1} {1 1}} {{0 1} {1 -1}}}
} {{15.0 -5.0} {-5.0 11.0}}
case inductance_reduce_hand_swapped {
    inductance::reduce {{4 1} {1 9}} {{{0 1} {1 -1}} {{0 1} {1 1}}}
} {{11.0 -5.0} {-5.0 15.0}}
# an unsymmetric matrix keeps L_01 = -M_01 = -2 apart from L_10 = -M_10 = -3
case inductance_reduce_unsymmetric {
    inductance::reduce {{4 2} {3 9}} {{{0 1}} {{1 -1}}}
} {{4.0 -2.0} {-3.0 9.0}}
case inductance_reduce_reversed_branch {
    inductance::reduce {{4 1} {1 9}} {{{0 -1} {1 -1}} {{0 1} {1 -1}}}
} {{15.0 5.0} {5.0 11.0}}

# k = -5 / sqrt(15 * 11) = -0.389249, and 1 / sqrt(4 * 9) = 0.166667
case inductance_coupling_hand {
    set k [inductance::coupling {{15 -5} {-5 11}}]
    list [format %.6f [lindex $k 0 1]] [format %.6f [lindex $k 1 0]] [lindex $k 0 0] [lindex $k 1 1]
} {-0.389249 -0.389249 1.0 1.0}
case inductance_coupling_hand_swapped {
    set k [inductance::coupling {{11 -5} {-5 15}}]
    list [format %.6f [lindex $k 0 1]] [format %.6f [lindex $k 1 0]]
} {-0.389249 -0.389249}
case inductance_coupling_hand_segments {
    format %.6f [lindex [inductance::coupling {{4 1} {1 9}}] 0 1]
} 0.166667

rejects inductance_reduce_rejects_bad_sign {
    inductance::reduce {{4 1} {1 9}} {{{0 1} {1 2}}}
} "inductance::reduce: sign '2' in branch 0 is not +1 or -1"
rejects inductance_reduce_rejects_garbled_sign {
    inductance::reduce {{4 1} {1 9}} {{{0 1} {1 1.0}}}
} "inductance::reduce: sign '1.0' in branch 0 is not +1 or -1"
rejects inductance_reduce_rejects_index_past_end {
    inductance::reduce {{4 1} {1 9}} {{{0 1}} {{2 1}}}
} "inductance::reduce: segment index '2' in branch 1 is not in 0 to 1"
rejects inductance_reduce_rejects_negative_index {
    inductance::reduce {{4 1} {1 9}} {{{-1 1}}}
} "inductance::reduce: segment index '-1' in branch 0 is not in 0 to 1"
rejects inductance_reduce_rejects_non_square {
    inductance::reduce {{4 1} {1 9 2}} {{{0 1}}}
} "inductance::reduce: the matrix is not square, row 1 is '1 9 2' in a matrix of 2 rows"
rejects inductance_reduce_rejects_garbled_entry {
    inductance::reduce {{4 1} {1 9x}} {{{0 1}}}
} "inductance::reduce: entry (1, 1) is '9x', not a number"
rejects inductance_reduce_rejects_empty_branch {
    inductance::reduce {{4 1} {1 9}} {{{0 1}} {}}
} "inductance::reduce: branch 1 has no segments"
rejects inductance_coupling_rejects_non_square {
    inductance::coupling {{4 1 0} {1 9 0}}
} "inductance::coupling: the matrix is not square, row 0 is '4 1 0' in a matrix of 2 rows"
rejects inductance_coupling_rejects_zero_diagonal {
    inductance::coupling {{4 1} {1 0}}
} "inductance::coupling: diagonal entry (1, 1) is 0.0, not positive"

# Mohan's expression

# Hand calculation for 3 turns, d_out 200, d_in 132: d_avg = 166,
# rho = 68 / 332 = 0.204819, ln(2.07 / rho) = 2.313176, so
# 4 pi 1e-13 * 9 * 166 * 1.27 / 2 * (2.313176 + 0.036867 + 0.005454) = 2.80813 nH.
case inductance_mohan_hand_square {
    near [inductance::mohan square 3 200 132] 2.80813e-9 1e-3
} ok

# The Greenhouse sum of a square spiral on met5, w 10 and s 2, against
# Mohan's expression at d_in = d_out - 2 n w - 2 (n - 1) s.
foreach {turns d_out} {3 200 5 200 3 300 5 300} {
    case inductance_mohan_square_${turns}_turns_${d_out} {
        lassign $met5 z t
        set pieces [inductance::square_spiral $turns $d_out 10 2 $z $t]
        set summed [lindex [inductance::segment_matrix [list $pieces]] 0 0]
        set d_in [expr {$d_out - 2 * $turns * 10 - 2 * ($turns - 1) * 2}]
        set expected [inductance::mohan square $turns $d_out $d_in]
        set deviation [expr {100.0 * ($summed - $expected) / $expected}]
        set figures [format "Greenhouse %.4f nH, Mohan %.4f nH, %+.2f %%" \
            [expr {$summed * 1e9}] [expr {$expected * 1e9}] $deviation]
        puts "inductance_mohan_square_${turns}_turns_${d_out}: $figures"
        expr {abs($deviation) <= 5.0 ? "within 5 %: $figures" : "outside 5 %: $figures"}
    } "within 5 %*"
}

case inductance_mohan_shapes_ordered {
    set values {}
    foreach shape {square hexagonal octagonal circle} {
        lappend values [inductance::mohan $shape 3 200 132]
    }
    expr {[lindex $values 0] > [lindex $values 1] && [lindex $values 1] > [lindex $values 2]
        && [lindex $values 2] > [lindex $values 3]}
} 1
rejects inductance_mohan_rejects_unknown_shape {
    inductance::mohan pentagon 3 200 132
} "inductance::mohan: unknown shape 'pentagon', not one of square, hexagonal, octagonal, circle"
rejects inductance_mohan_rejects_equal_diameters {
    inductance::mohan square 3 200 200
} "inductance::mohan: d_in 200.0 um is not smaller than d_out 200.0 um"
case inductance_mohan_just_below_d_out {
    expr {[inductance::mohan square 3 200 199.995] > 0}
} 1
rejects inductance_mohan_rejects_garbled_turns {
    inductance::mohan square three 200 132
} "inductance::mohan: turns is 'three', not a number"
rejects inductance_mohan_rejects_negative_d_in {
    inductance::mohan square 3 200 -1
} "inductance::mohan: d_in is -1, not zero or positive"

# skin effect

case inductance_skin_met5_1mhz_unity {
    set factor [inductance::skin_factor 1.26 1e6 0.0275]
    expr {abs($factor - 1.0) <= 1e-3 ? "within 1e-3" : "factor $factor"}
} "within 1e-3"

# Hand calculation for met5 at 2.6 GHz: rho = 0.0275 * 1.26e-6 = 3.465e-8
# ohm m, delta = sqrt(3.465e-8 / (pi * 2.6e9 * 4 pi 1e-7)) = 1.837321 um,
# t / delta = 0.685781, 1 - exp(-0.685781) = 0.496307, factor 1.381778.
case inductance_skin_hand_met5_2g6 {
    near [inductance::skin_factor 1.26 2.6e9 0.0275] 1.381778 1e-3
} ok

# At 1 MHz delta = 93.685365 um and t / delta = 0.0134493, so the factor is
# 0.0134493 / (1 - exp(-0.0134493)) = 1.006740.
case inductance_skin_hand_met5_1mhz {
    near [inductance::skin_factor 1.26 1e6 0.0275] 1.006740 1e-6
} ok

case inductance_skin_increasing {
    set last 0.0
    set rising 1
    foreach frequency {1e3 1e6 1e8 1e9 2.6e9 1e10 1e11} {
        set factor [inductance::skin_factor 1.26 $frequency 0.0275]
        if {$factor <= $last} {
            set rising 0
        }
        set last $factor
    }
    set rising
} 1
case inductance_skin_low_frequency_not_below_one {
    list [expr {[inductance::skin_factor 1.26 1e-3 0.0275] >= 1.0}] \
        [expr {[inductance::skin_factor 0.01 1 100] >= 1.0}]
} {1 1}
rejects inductance_skin_rejects_zero_frequency {
    inductance::skin_factor 1.26 0 0.0275
} "inductance::skin_factor: frequency is 0, not positive"
rejects inductance_skin_rejects_garbled_sheet {
    inductance::skin_factor 1.26 2.6e9 0,0275
} "inductance::skin_factor: sheet is '0,0275', not a number"
rejects inductance_skin_rejects_zero_thickness {
    inductance::skin_factor 0 2.6e9 0.0275
} "inductance::skin_factor: thickness is 0, not positive"

# square spiral

# one turn in d_out 100 at w 10, s 2: centre line side 90, the last side one
# pitch short
case inductance_square_spiral_one_turn {
    inductance::square_spiral 1 100 10 2 6 1
} {{-45.0 45.0 45.0 45.0 6.0 10.0 1.0} {45.0 45.0 45.0 -45.0 6.0 10.0 1.0} {45.0 -45.0 -45.0 -45.0 6.0 10.0 1.0} {-45.0 -45.0 -45.0 33.0 6.0 10.0 1.0}}
case inductance_square_spiral_lengths {
    set lengths {}
    foreach piece [inductance::square_spiral 3 200 10 2 6 1] {
        lassign $piece x0 y0 x1 y1
        lappend lengths [expr {abs($x1 - $x0) + abs($y1 - $y0)}]
    }
    set lengths
} {190.0 190.0 190.0 178.0 178.0 166.0 166.0 154.0 154.0 142.0 142.0 130.0}

# four turns need a centre line side above 7 pitches of 12 um
case inductance_square_spiral_just_fits {
    llength [inductance::square_spiral 4 94.005 10 2 6 1]
} 16
rejects inductance_square_spiral_rejects_no_room {
    inductance::square_spiral 4 94 10 2 6 1
} "inductance::square_spiral: 4 turns of width 10.0 um and spacing 2.0 um do not fit in d_out 94.0 um"
rejects inductance_square_spiral_rejects_zero_turns {
    inductance::square_spiral 0 200 10 2 6 1
} "inductance::square_spiral: turns is '0', not a whole number of at least 1"
rejects inductance_square_spiral_rejects_fractional_turns {
    inductance::square_spiral 2.5 200 10 2 6 1
} "inductance::square_spiral: turns is '2.5', not a whole number of at least 1"
rejects inductance_square_spiral_rejects_garbled_width {
    inductance::square_spiral 3 200 1o 2 6 1
} "inductance::square_spiral: width is '1o', not a number"
