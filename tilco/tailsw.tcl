proc tilco::tailsw_defaults {} {
    return {w 40 l 0.15 fingers 16 rows 1 axis none ring ptap}
}

proc tilco::tailsw_check {params} {
    set name tailsw
    require $name $params {w l fingers rows axis ring}
    set w [check_number $name $params w]
    check_number $name $params l 0.15
    set rows [check_count $name $params rows 1]
    set fingers [check_count $name $params fingers 2 2]
    if {$fingers % (2 * $rows) != 0} {
        error "$name: parameter fingers is $fingers, not an even number for each of $rows rows"
    }
    check_choice $name $params ring {ptap}
    check_axis $name $params
    set width [finger_width $name $w $fingers 2]
    dict set params finger_width $width
    dict set params row_fingers [expr {$fingers / $rows}]
    return $params
}

proc tilco::tailsw_draw {params} {
    set length [iu [dict get $params l]]
    set width [iu [dict get $params finger_width]]
    set count [dict get $params row_fingers]
    set pitch [row_pitch $width 1]

    set cols {s}
    set gates {}
    for {set i 0} {$i < $count} {incr i} {
        lappend gates g
        lappend cols [expr {$i % 2 ? "s" : "d"}]
    }
    set span [expr {2 * [rule diff_licon] + [rule licon] + $count * ($length + [rule licon] + 2 * [rule licon_poly])}]
    set rows {}
    for {set row 0} {$row < [dict get $params rows]} {incr row} {
        set strip [strip [expr {-$span / 2}] [expr {$row * $pitch}] $width $length $cols $gates]
        lappend rows [list [list $strip] {s d} {g}]
    }
    finish $rows {d s g} [iu 1.0] [dict get $params ring]
}
