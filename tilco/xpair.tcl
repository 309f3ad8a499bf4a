# Cross-coupled nfet_01v8 pair. Each unit is two fingers around one drain;
# the units run ABBA along a row (BAAB on odd rows) between dummy fingers.
# g_p is the gate that the dc coupling ties to d_p, so it belongs to the
# device whose drain is d_n.

proc tilco::xpair_defaults {} {
    return {w 32 l 0.15 fingers 16 rows 1 dummies 2 coupling ac axis x=0 ring ptap}
}

proc tilco::xpair_check {params} {
    set name xpair
    require $name $params {w l fingers rows dummies coupling axis ring}
    set w [check_number $name $params w]
    check_number $name $params l 0.15
    set rows [check_count $name $params rows 1]
    set fingers [check_count $name $params fingers 4]
    if {$fingers % (4 * $rows) != 0} {
        error "$name: parameter fingers is $fingers, not a multiple of 4 for each of $rows rows"
    }
    check_count $name $params dummies 2 2
    check_choice $name $params coupling {ac dc}
    check_choice $name $params ring {ptap}
    check_axis $name $params
    set width [finger_width $name $w $fingers 3]
    dict set params finger_width $width
    dict set params row_fingers [expr {$fingers / $rows}]
    return $params
}

proc tilco::xpair_draw {params} {
    set length [iu [dict get $params l]]
    set width [iu [dict get $params finger_width]]
    set dummies [dict get $params dummies]
    if {[dict get $params coupling] eq "ac"} {
        set gate [dict create A g_n B g_p]
        set bars {s g_n g_p}
    } else {
        set gate [dict create A d_n B d_p]
        set bars {s d_n d_p}
    }
    set drain [dict create A d_p B d_n]
    set blocks [expr {[dict get $params row_fingers] / 4}]

    set pitch [row_pitch $width [llength $bars]]

    set rows {}
    for {set row 0} {$row < [dict get $params rows]} {incr row} {
        set pattern [string repeat [expr {$row % 2 ? "BAAB" : "ABBA"}] $blocks]
        set cols {s}
        set gates {}
        for {set i 0} {$i < $dummies} {incr i} {
            lappend gates s
            lappend cols s
        }
        foreach unit [split $pattern ""] {
            lappend gates [dict get $gate $unit] [dict get $gate $unit]
            lappend cols [dict get $drain $unit] s
        }
        for {set i 0} {$i < $dummies} {incr i} {
            lappend gates s
            lappend cols s
        }
        set span [expr {2 * [rule diff_licon] + [rule licon] + [llength $gates] * ($length + [rule licon] + 2 * [rule licon_poly])}]
        set strip [strip [expr {-$span / 2}] [expr {$row * $pitch}] $width $length $cols $gates]
        lappend rows [list [list $strip] {s d_p d_n} $bars]
    }
    finish $rows {s d_p d_n g_p g_n} [iu 0.8] [dict get $params ring]
}

proc tilco::xpair_nets {params} {
    if {[dict get $params coupling] eq "dc"} {
        return {g_p d_p g_n d_n}
    }
    return {}
}
