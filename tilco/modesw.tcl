# Mode switch pair: device p (d_p, s_p) left of the axis, device n (d_n, s_n)
# its mirror image, one gate g.

namespace eval tilco {
    # on-resistance times width of nfet_01v8 at L 0.15 um, gate 1.8 V, source
    # at 0 V and a small drain voltage, at ss and 125 C (1063 ohm um in
    # ngspice), rounded up; it scales with L. It holds for fingers of 5 um
    # and more: extracted 2.5 um fingers gave 1135 ohm um.
    variable modesw_ron_width 1100.0
}

proc tilco::modesw_defaults {} {
    return {ron 4.0 l 0.15 finger_width 5 row_fingers 40 axis x=0 ring ptap}
}

proc tilco::modesw_check {params} {
    variable modesw_ron_width
    set name modesw
    require $name $params {ron l finger_width row_fingers axis ring}
    set ron [dict get $params ron]
    if {![string is double -strict $ron] || $ron <= 0} {
        error "$name: parameter ron must be a positive resistance in ohm, not '$ron'"
    }
    set l [check_number $name $params l 0.15]
    set width [check_number $name $params finger_width 5.0]
    set limit [check_count $name $params row_fingers 2 2]
    check_choice $name $params ring {ptap}
    check_axis $name $params

    set needed [expr {$modesw_ron_width * $l / 0.15 / $ron}]
    set fingers [expr {int(ceil($needed / $width - 1e-9))}]
    set rows [expr {int(ceil(double($fingers) / $limit))}]
    set count [expr {int(ceil(double($fingers) / $rows))}]
    incr count [expr {$count % 2}]
    dict set params rows $rows
    dict set params fingers [expr {$rows * $count}]
    dict set params w [expr {$rows * $count * $width}]
    dict set params row_count $count
    return $params
}

proc tilco::modesw_draw {params} {
    set length [iu [dict get $params l]]
    set width [iu [dict get $params finger_width]]
    set count [dict get $params row_count]
    set gap [iu 2.0]
    set pitch [row_pitch $width 1]
    set span [expr {2 * [rule diff_licon] + [rule licon] + $count * ($length + [rule licon] + 2 * [rule licon_poly])}]

    set rows {}
    for {set row 0} {$row < [dict get $params rows]} {incr row} {
        set strips {}
        foreach side {p n} x0 [list [expr {-$gap / 2 - $span}] [expr {$gap / 2}]] {
            set cols [list s_$side]
            set gates {}
            for {set i 0} {$i < $count} {incr i} {
                lappend gates g
                lappend cols [expr {$i % 2 ? "s_$side" : "d_$side"}]
            }
            lappend strips [strip $x0 [expr {$row * $pitch}] $width $length $cols $gates]
        }
        lappend rows [list $strips {{d_p d_n} {s_p s_n}} {g}]
    }
    axis_tap [finish $rows {d_p d_n s_p s_n g} [iu 2.0] [dict get $params ring]]
}
