# Shielded differential route: line p left of the axis and line n as its
# mirror image, both on met4 along y over one met3 shield. Each line is a
# res_generic_m4 device under the rm4 marker between two bare met4 pads, a at
# the bottom end and b at the top.

namespace eval tilco {
    # met4 pad without the marker at each end, least marked length, and the
    # reach of the shield beyond the outer edge of each line, in um
    variable route_rule [dict create pad 1.0 min_marked 1.0 overhang 2.0]

    # met4.1, met4.2 and met4.5b: lines wider than 3 um need 0.4 um apart
    variable route_metal [dict create width 0.3 space 0.3 wide 3.0 wide_space 0.4]
}

proc tilco::route_defaults {} {
    return {length 100 width 10 spacing 10 r_max 0.75 c_max 1090 cc_max 10 l_max 0.0816 axis x=0 ring none}
}

proc tilco::route_check {params} {
    variable route_rule
    variable route_metal
    set name route
    require $name $params {length width spacing r_max c_max cc_max l_max axis ring}

    set pad [dict get $route_rule pad]
    set least [expr {2 * $pad + [dict get $route_rule min_marked]}]
    set length [check_number $name $params length $least]
    set width [check_number $name $params width [dict get $route_metal width]]
    set space [expr {$width > [dict get $route_metal wide] ? [dict get $route_metal wide_space] : [dict get $route_metal space]}]
    set spacing [check_number $name $params spacing $space]
    if {[iu $spacing] % 2} {
        error "$name: parameter spacing is $spacing um, not a multiple of 10 nm, so the lines do not centre on the axis"
    }
    foreach key {r_max c_max cc_max l_max} {
        set value [dict get $params $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "$name: parameter $key must be a positive number, not '$value'"
        }
    }
    check_choice $name $params ring {none}
    if {[check_axis $name $params] ne "x=0"} {
        error "$name: parameter axis is '[dict get $params axis]', but the route is drawn about x=0"
    }
    dict set params l [um [expr {[iu $length] - 2 * [iu $pad]}]]
    return $params
}

proc tilco::route_draw {params} {
    variable route_rule
    set pad [iu [dict get $route_rule pad]]
    set overhang [iu [dict get $route_rule overhang]]
    set length [iu [dict get $params length]]
    set width [iu [dict get $params width]]
    set half [expr {[iu [dict get $params spacing]] / 2}]
    set outer [expr {$half + $width}]

    rect metal3 [expr {-$outer - $overhang}] 0 [expr {$outer + $overhang}] $length

    # lines, marker between the pads
    foreach side {-1 1} net {p n} {
        set x0 [expr {min($side * $half, $side * $outer)}]
        set x1 [expr {max($side * $half, $side * $outer)}]
        rect metal4 $x0 0 $x1 $length
        rect rm4 $x0 $pad $x1 [expr {$length - $pad}]
        port_label a_$net metal4 $x0 0 $x1 $pad
        port_label b_$net metal4 $x0 [expr {$length - $pad}] $x1 $length
    }
    port_label s metal3 [expr {-$half}] 0 $half $pad
}

# each line is one res_generic_m4 of the marked length
proc tilco::route_symbol {params} {
    return [list W [dict get $params width] L [dict get $params l]]
}

# Magic writes no LEF shape for met4 under the rm4 marker, so the lines are
# covered by an obstruction of the whole cell outside the pins.
proc tilco::route_lef {params} {
    return {-hide}
}
