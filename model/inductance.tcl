namespace eval inductance {
    # mu0 and mu0 / 4 pi in H/um
    variable mu0 [expr {4e-13 * acos(-1)}]
    variable mu0_over_4pi 1e-13

    # geometric mean distance of a rectangular cross-section, as a fraction of w + t
    variable section_gmd 0.2235

    # overlap below this length, in um, counts as pieces that only touch
    variable touch 1e-6

    # current-sheet coefficients c1 c2 c3 c4 from Mohan et al.
    variable sheet_coefficients {
        square     {1.27 2.07 0.18 0.13}
        hexagonal  {1.09 2.23 0.00 0.17}
        octagonal  {1.07 2.29 0.00 0.19}
        circle     {1.00 2.46 0.00 0.20}
    }
}

# input checks

proc inductance::number {procedure what value {range positive}} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]
            || abs($number) > 1e308} {
        error "$procedure: $what is '$value', not a number"
    }
    switch -- $range {
        positive {
            if {$number <= 0} {
                error "$procedure: $what is $value, not positive"
            }
        }
        nonnegative {
            if {$number < 0} {
                error "$procedure: $what is $value, not zero or positive"
            }
        }
    }
    return $number
}

# A piece becomes {axis lateral start end z width thickness piece}, where axis
# is x or y and lateral is its fixed coordinate in the plane.
proc inductance::parse {procedure piece} {
    if {[catch {llength $piece} count] || $count != 7} {
        error "$procedure: piece '$piece' is not {x0 y0 x1 y1 z width thickness}"
    }
    lassign $piece x0 y0 x1 y1 z width thickness
    foreach name {x0 y0 x1 y1 z} {
        set $name [number $procedure "$name of piece {$piece}" [set $name] any]
    }
    set width [number $procedure "width of piece {$piece}" $width]
    set thickness [number $procedure "thickness of piece {$piece}" $thickness]

    if {$x0 == $x1 && $y0 == $y1} {
        error "$procedure: piece {$piece} has zero length"
    }
    if {$x0 != $x1 && $y0 != $y1} {
        error "$procedure: piece {$piece} is diagonal, not along x or y"
    }
    if {$y0 == $y1} {
        return [list x $y0 $x0 $x1 $z $width $thickness $piece]
    }
    return [list y $x0 $y0 $y1 $z $width $thickness $piece]
}

proc inductance::matrix_check {procedure matrix} {
    if {[catch {llength $matrix} size] || $size == 0} {
        error "$procedure: the matrix '$matrix' is empty or not a list"
    }
    set checked {}
    set row_index 0
    foreach row $matrix {
        if {[catch {llength $row} count] || $count != $size} {
            error "$procedure: the matrix is not square, row $row_index is '$row' in a matrix of $size rows"
        }
        set values {}
        set column 0
        foreach value $row {
            lappend values [number $procedure "entry ($row_index, $column)" $value any]
            incr column
        }
        lappend checked $values
        incr row_index
    }
    return $checked
}

# self inductance

proc inductance::self_piece {length width thickness} {
    variable mu0_over_4pi
    set length [number inductance::self_piece length $length]
    set width [number inductance::self_piece width $width]
    set thickness [number inductance::self_piece thickness $thickness]
    set section [expr {$width + $thickness}]
    return [expr {2.0 * $mu0_over_4pi * $length
        * (log(2.0 * $length / $section) + 0.50049 + $section / (3.0 * $length))}]
}

# mutual inductance

# Grover's primitive of the Neumann integral for parallel filaments. It is
# even in x, and abs() keeps it exactly even in floating point.
proc inductance::primitive {x distance} {
    set x [expr {abs($x)}]
    set ratio [expr {$x / $distance}]
    return [expr {$x * log($ratio + sqrt($ratio * $ratio + 1.0)) - hypot($x, $distance)}]
}

# Greenhouse's geometric mean distance of two equal strips side by side, the
# series stopped after the (w/d)^10 term
proc inductance::side_gmd {distance width} {
    set ratio [expr {$width / $distance}]
    set sum 0.0
    for {set k 1} {$k <= 5} {incr k} {
        set sum [expr {$sum + $ratio ** (2 * $k) / ($k * (2 * $k + 1) * (2 * $k + 2))}]
    }
    return [expr {$distance * exp(-$sum)}]
}

# Geometric mean distance of two parallel thin strips of widths wa and wb
# whose planes are a height apart and whose centres are offset by lateral
# across the strips: the mean of ln r over both widths, from the primitive
# F(u) = (u^2 - h^2) ln(u^2 + h^2) / 4 - 3 u^2 / 4 + h u atan(u / h), whose
# second derivative is ln(u^2 + h^2) / 2.
proc inductance::stacked_gmd {height lateral width_a width_b} {
    set sum [expr {[strip_primitive [expr {$lateral + ($width_a + $width_b) / 2.0}] $height]
        + [strip_primitive [expr {$lateral - ($width_a + $width_b) / 2.0}] $height]
        - [strip_primitive [expr {$lateral + ($width_a - $width_b) / 2.0}] $height]
        - [strip_primitive [expr {$lateral - ($width_a - $width_b) / 2.0}] $height]}]
    return [expr {exp($sum / ($width_a * $width_b))}]
}

proc inductance::strip_primitive {u height} {
    set square [expr {$u * $u + $height * $height}]
    return [expr {($u * $u - $height * $height) * log($square) / 4.0 - 0.75 * $u * $u
        + $height * $u * atan2($u, $height)}]
}

proc inductance::pair {procedure first second} {
    variable mu0_over_4pi
    variable section_gmd
    variable touch
    lassign $first axis_a lateral_a start_a end_a z_a width_a thickness_a piece_a
    lassign $second axis_b lateral_b start_b end_b z_b width_b thickness_b piece_b
    if {$axis_a ne $axis_b} {
        return 0.0
    }

    set low_a [expr {min($start_a, $end_a)}]
    set high_a [expr {max($start_a, $end_a)}]
    set low_b [expr {min($start_b, $end_b)}]
    set high_b [expr {max($start_b, $end_b)}]
    set lateral [expr {$lateral_a - $lateral_b}]
    set vertical [expr {$z_a - $z_b}]

    # distance between the filaments
    set apart [expr {abs($lateral) >= ($width_a + $width_b) / 2.0
        || abs($vertical) >= ($thickness_a + $thickness_b) / 2.0}]
    if {$apart && $vertical == 0 && $width_a == $width_b} {
        set distance [side_gmd [expr {abs($lateral)}] $width_a]
    } elseif {$apart && abs($lateral) < ($width_a + $width_b) / 2.0} {
        # one over the other: the strips' own mean distance, which a
        # filament pair at the centres would undercut
        set distance [stacked_gmd [expr {abs($vertical)}] $lateral $width_a $width_b]
    } elseif {$apart} {
        set distance [expr {hypot($lateral, $vertical)}]
    } else {
        set shared [expr {min($high_a, $high_b) - max($low_a, $low_b)}]
        if {$shared > $touch} {
            error "$procedure: pieces {$piece_a} and {$piece_b} overlap over $shared um"
        }
        set section [expr {(($width_a + $width_b) + ($thickness_a + $thickness_b)) / 2.0}]
        set distance [expr {max(hypot($lateral, $vertical), $section_gmd * $section)}]
    }

    # The terms are summed in pairs so that swapping the pieces gives the same
    # number to the last bit.
    set outer [expr {[primitive [expr {$high_a - $low_b}] $distance]
        + [primitive [expr {$low_a - $high_b}] $distance]}]
    set inner [expr {[primitive [expr {$high_a - $high_b}] $distance]
        + [primitive [expr {$low_a - $low_b}] $distance]}]
    set sign [expr {($end_a > $start_a) == ($end_b > $start_b) ? 1.0 : -1.0}]
    return [expr {$sign * $mu0_over_4pi * ($outer - $inner)}]
}

proc inductance::mutual {a b} {
    pair inductance::mutual [parse inductance::mutual $a] [parse inductance::mutual $b]
}

# segments and branches

proc inductance::segment_matrix {segments} {
    if {[catch {llength $segments} count] || $count == 0} {
        error "inductance::segment_matrix: no segments in '$segments'"
    }
    set parsed {}
    set index 0
    foreach segment $segments {
        if {[catch {llength $segment} size] || $size == 0} {
            error "inductance::segment_matrix: segment $index has no pieces"
        }
        set pieces {}
        foreach piece $segment {
            lappend pieces [parse inductance::segment_matrix $piece]
        }
        lappend parsed $pieces
        incr index
    }

    set matrix [lrepeat $count [lrepeat $count 0.0]]
    for {set i 0} {$i < $count} {incr i} {
        set own [lindex $parsed $i]
        set sum 0.0
        for {set p 0} {$p < [llength $own]} {incr p} {
            set piece [lindex $own $p]
            set sum [expr {$sum + [self_piece [expr {abs([lindex $piece 3] - [lindex $piece 2])}] \
                [lindex $piece 5] [lindex $piece 6]]}]
            for {set q [expr {$p + 1}]} {$q < [llength $own]} {incr q} {
                set sum [expr {$sum + 2.0 * [pair inductance::segment_matrix $piece [lindex $own $q]]}]
            }
        }
        lset matrix $i $i $sum

        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set sum 0.0
            foreach first $own {
                foreach second [lindex $parsed $j] {
                    set sum [expr {$sum + [pair inductance::segment_matrix $first $second]}]
                }
            }
            lset matrix $i $j $sum
            lset matrix $j $i $sum
        }
    }
    return $matrix
}

proc inductance::reduce {matrix paths} {
    set matrix [matrix_check inductance::reduce $matrix]
    set size [llength $matrix]
    if {[catch {llength $paths} count] || $count == 0} {
        error "inductance::reduce: no branches in '$paths'"
    }
    set branches {}
    set number 0
    foreach path $paths {
        if {[catch {llength $path} steps] || $steps == 0} {
            error "inductance::reduce: branch $number has no segments"
        }
        set checked {}
        foreach step $path {
            if {[catch {llength $step} fields] || $fields != 2} {
                error "inductance::reduce: branch $number has '$step', not {segment_index sign}"
            }
            lassign $step index sign
            if {![string is integer -strict $index] || $index < 0 || $index >= $size} {
                error "inductance::reduce: segment index '$index' in branch $number is not in 0 to [expr {$size - 1}]"
            }
            if {![string is integer -strict $sign] || abs($sign) != 1} {
                error "inductance::reduce: sign '$sign' in branch $number is not +1 or -1"
            }
            lappend checked [list [expr {int($index)}] [expr {int($sign)}]]
        }
        lappend branches $checked
        incr number
    }

    set result [lrepeat $count [lrepeat $count 0.0]]
    for {set i 0} {$i < $count} {incr i} {
        for {set j 0} {$j < $count} {incr j} {
            set sum 0.0
            foreach first [lindex $branches $i] {
                lassign $first k sign_k
                foreach second [lindex $branches $j] {
                    lassign $second l sign_l
                    set sum [expr {$sum + $sign_k * $sign_l * [lindex $matrix $k $l]}]
                }
            }
            lset result $i $j $sum
        }
    }
    return $result
}

proc inductance::coupling {matrix} {
    set matrix [matrix_check inductance::coupling $matrix]
    set size [llength $matrix]
    for {set i 0} {$i < $size} {incr i} {
        set diagonal [lindex $matrix $i $i]
        if {$diagonal <= 0} {
            error "inductance::coupling: diagonal entry ($i, $i) is $diagonal, not positive"
        }
    }
    set result {}
    for {set i 0} {$i < $size} {incr i} {
        set row {}
        for {set j 0} {$j < $size} {incr j} {
            lappend row [expr {[lindex $matrix $i $j]
                / sqrt([lindex $matrix $i $i] * [lindex $matrix $j $j])}]
        }
        lappend result $row
    }
    return $result
}

# checks and corrections

proc inductance::mohan {shape turns d_out d_in} {
    variable mu0
    variable sheet_coefficients
    if {![dict exists $sheet_coefficients $shape]} {
        error "inductance::mohan: unknown shape '$shape', not one of [join [dict keys $sheet_coefficients] {, }]"
    }
    set turns [number inductance::mohan turns $turns]
    set d_out [number inductance::mohan d_out $d_out]
    set d_in [number inductance::mohan d_in $d_in nonnegative]
    if {$d_in >= $d_out} {
        error "inductance::mohan: d_in $d_in um is not smaller than d_out $d_out um"
    }
    lassign [dict get $sheet_coefficients $shape] c1 c2 c3 c4
    set average [expr {($d_out + $d_in) / 2.0}]
    set fill [expr {($d_out - $d_in) / ($d_out + $d_in)}]
    return [expr {$mu0 * $turns * $turns * $average * $c1 / 2.0
        * (log($c2 / $fill) + $c3 * $fill + $c4 * $fill * $fill)}]
}

proc inductance::skin_factor {thickness frequency sheet} {
    variable mu0
    set thickness [number inductance::skin_factor thickness $thickness]
    set frequency [number inductance::skin_factor frequency $frequency]
    set sheet [number inductance::skin_factor sheet $sheet]

    # resistivity in ohm m, skin depth in um
    set resistivity [expr {$sheet * $thickness * 1e-6}]
    set depth [expr {1e6 * sqrt($resistivity / (acos(-1) * $frequency * $mu0 * 1e6))}]

    # The series avoids the cancellation in 1 - exp(-x) at low frequency.
    set ratio [expr {$thickness / $depth}]
    if {$ratio < 1e-4} {
        set factor [expr {1.0 + $ratio / 2.0 + $ratio * $ratio / 12.0}]
    } else {
        set factor [expr {$ratio / (1.0 - exp(-$ratio))}]
    }
    return [expr {max(1.0, $factor)}]
}

# Centre lines of a square spiral that starts at the outer top left corner and
# runs clockwise inward, four sides a turn. The outer port is at the start and
# the inner port at the end, with no underpass.
proc inductance::square_spiral {turns d_out width spacing z thickness} {
    if {![string is integer -strict $turns] || $turns < 1} {
        error "inductance::square_spiral: turns is '$turns', not a whole number of at least 1"
    }
    set d_out [number inductance::square_spiral d_out $d_out]
    set width [number inductance::square_spiral width $width]
    set spacing [number inductance::square_spiral spacing $spacing]
    set z [number inductance::square_spiral z $z any]
    set thickness [number inductance::square_spiral thickness $thickness]

    set pitch [expr {$width + $spacing}]
    set side [expr {$d_out - $width}]
    set last [expr {$side - (2 * $turns - 1) * $pitch}]
    if {$last <= 0} {
        error "inductance::square_spiral: $turns turns of width $width um and spacing $spacing um do not fit in d_out $d_out um"
    }

    set x [expr {-$side / 2.0}]
    set y [expr {$side / 2.0}]
    set pieces {}
    for {set k 0} {$k < 4 * $turns} {incr k} {
        set length [expr {$side - $pitch * max(0, ($k - 1) / 2)}]
        switch -- [expr {$k % 4}] {
            0 {set next_x [expr {$x + $length}]; set next_y $y}
            1 {set next_x $x; set next_y [expr {$y - $length}]}
            2 {set next_x [expr {$x - $length}]; set next_y $y}
            3 {set next_x $x; set next_y [expr {$y + $length}]}
        }
        lappend pieces [list $x $y $next_x $next_y $z $width $thickness]
        set x $next_x
        set y $next_y
    }
    return $pieces
}
