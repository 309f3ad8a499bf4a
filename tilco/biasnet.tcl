# Bias network: a res_high_po resistor from c to p left of the axis and its
# mirror image from c to n, each a string of straight segments.

namespace eval tilco {
    variable biasnet_widths {0.35 0.69 1.41 2.85 5.73}

    # res_high_po at tt from the kit's continuous models. The body has 325 ohm
    # per square over weff = w - 0.001 - 0.0672 * max(0.69 - w, 0) and length
    # l + 0.247. One head resistor of 345.83 ohm per square over weff + 0.1558
    # stands for both contacts of a device.
    variable biasnet_model [dict create sheet 325.0 head 345.8312 width_loss 0.001 narrow 0.0672 \
        head_width 0.1558 length_gain 0.247]

    # Segment geometry as the kit's generator draws it, in um. The xpc head
    # reaches 2.08 beyond l / 2 and starts 0.08 inside it. The met1 pad over
    # the contacts is inset 0.05 at the sides, 0.025 from the inner end of the
    # head and 0.03 from its outer end. Segments are 0.48 apart, as in the
    # generator's own arrays.
    variable biasnet_rule [dict create head 2.08 head_inside 0.08 pad_side 0.05 pad_inner 0.025 \
        pad_outer 0.03 space 0.48 min_length 0.5]
}

proc tilco::biasnet_defaults {} {
    return {value 20000 w 0.69 segments 4 tolerance 20 axis x=0 ring ptap}
}

proc tilco::biasnet_weff {w} {
    variable biasnet_model
    set loss [dict get $biasnet_model width_loss]
    return [expr {$w - $loss - [dict get $biasnet_model narrow] * max(0.69 - $w, 0)}]
}

# resistance of one segment at tt
proc tilco::biasnet_segment_ohm {w l} {
    variable biasnet_model
    set weff [biasnet_weff $w]
    set body [expr {[dict get $biasnet_model sheet] * ($l + [dict get $biasnet_model length_gain]) / $weff}]
    return [expr {$body + [dict get $biasnet_model head] / ($weff + [dict get $biasnet_model head_width])}]
}

proc tilco::biasnet_check {params} {
    variable biasnet_widths
    variable biasnet_model
    variable biasnet_rule
    set name biasnet
    require $name $params {value w segments tolerance axis ring}

    set value [dict get $params value]
    if {![string is double -strict $value] || $value <= 0} {
        error "$name: parameter value must be a positive resistance in ohm, not '$value'"
    }
    set w [dict get $params w]
    if {![string is double -strict $w]} {
        error "$name: parameter w must be a number, not '$w'"
    }
    set width {}
    foreach candidate $biasnet_widths {
        if {abs($w - $candidate) < 1e-9} {
            set width $candidate
        }
    }
    if {$width eq {}} {
        error "$name: parameter w is $w, not a PDK width ([join $biasnet_widths {, }])"
    }
    set segments [check_count $name $params segments 1]
    set tolerance [dict get $params tolerance]
    if {![string is double -strict $tolerance] || $tolerance <= 0 || $tolerance >= 100} {
        error "$name: parameter tolerance must be a percentage between 0 and 100, not '$tolerance'"
    }
    check_choice $name $params axis {x=0}
    check_choice $name $params ring {ptap}

    # The generator centres a segment on its origin, so l / 2 must be on the
    # 5 nm grid and l is rounded to 10 nm.
    set weff [biasnet_weff $width]
    set exact [expr {double($value) / $segments - [biasnet_segment_ohm $width 0]}]
    set exact [expr {$exact * $weff / [dict get $biasnet_model sheet]}]
    set l [expr {round($exact * 100) / 100.0}]
    set least [dict get $biasnet_rule min_length]
    if {$l < $least - 1e-9} {
        error "$name: parameter value $value ohm gives segments of [format %.3f $exact] um (segments $segments), below the minimum length of $least um"
    }
    dict set params w $width
    dict set params l $l
    dict set params length [expr {round($segments * $l * 100) / 100.0}]
    dict set params estimate [expr {round($segments * [biasnet_segment_ohm $width $l])}]
    return $params
}

# Draws one segment with the kit's generator into a scratch cell and returns
# its name. The generator resets the box to the origin before it draws, so
# the segments are dumped flat from this cell to their places.
proc tilco::biasnet_segment {w l} {
    set scratch tilco_biasnet_segment
    set device sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    generator_cell $scratch {
        sky130::${device}_draw [dict merge [sky130::${device}_defaults] [list w $w l $l nx 1 m 1 guard 0]]
    }
    return $scratch
}

# Draws the pair without a ring, centred on x with its lower edge at y, in
# internal units. Segment k of each side (k = 0 at the axis) joins k + 1 at
# the top for even k and at the bottom for odd k; c is the bottom of both
# segments 0, joined across the axis. A dummy segment on b closes each side.
# Returns the extent and the met1 rectangles of c, p, n and of the dummies (b).
proc tilco::biasnet_body {params x y} {
    variable biasnet_rule
    foreach key {head head_inside pad_side pad_inner pad_outer space} {
        set $key [iu [dict get $biasnet_rule $key] "biasnet rule $key"]
    }
    set width [iu [dict get $params w]]
    set length [iu [dict get $params l]]
    set count [dict get $params segments]
    set pitch [expr {$width + $space}]
    set half [expr {$length / 2}]
    set height [biasnet_height $params]
    set yc [expr {$y + $height / 2}]

    # segments and dummies
    set scratch [biasnet_segment [dict get $params w] [dict get $params l]]
    set centres {}
    foreach side {-1 1} {
        for {set k 0} {$k <= $count} {incr k} {
            set xc [expr {$x + $side * ($pitch / 2 + $k * $pitch)}]
            dump $scratch child 0 0 parent $xc $yc
            dict set centres $side $k $xc
        }
    }
    cellname delete $scratch

    # pads and heads at each end of a segment
    set pad [expr {$width / 2 - $pad_side}]
    set ends [dict create \
        top [list [expr {$yc + $half - $pad_inner}] [expr {$yc + $half + $head - $pad_outer}] \
            [expr {$yc + $half - $head_inside}] [expr {$yc + $half + $head}]] \
        bottom [list [expr {$yc - $half - $head + $pad_outer}] [expr {$yc - $half + $pad_inner}] \
            [expr {$yc - $half - $head}] [expr {$yc - $half + $head_inside}]]]

    # joins on li and met1
    set joins {}
    foreach side {-1 1} {
        for {set k 0} {$k < $count - 1} {incr k} {
            lappend joins [list [dict get $centres $side $k] [dict get $centres $side [expr {$k + 1}]] \
                [expr {$k % 2 ? "bottom" : "top"}]]
        }
    }
    lappend joins [list [dict get $centres -1 0] [dict get $centres 1 0] bottom]
    foreach join $joins {
        lassign $join xa xb end
        set left [expr {min($xa, $xb)}]
        set right [expr {max($xa, $xb)}]
        lassign [dict get $ends $end] py0 py1 hy0 hy1
        rect locali [expr {$left + $width / 2}] $hy0 [expr {$right - $width / 2}] $hy1
        rect metal1 [expr {$left + $pad}] $py0 [expr {$right - $pad}] $py1
    }

    # landing rectangles
    lassign [dict get $ends bottom] py0 py1
    set found [dict create c [list [list [expr {[dict get $centres -1 0] - $pad}] $py0 \
        [expr {[dict get $centres 1 0] + $pad}] $py1]]]
    set free [expr {$count % 2 ? "top" : "bottom"}]
    foreach side {-1 1} net {p n} {
        set xc [dict get $centres $side [expr {$count - 1}]]
        lassign [dict get $ends $free] py0 py1
        dict set found $net [list [list [expr {$xc - $pad}] $py0 [expr {$xc + $pad}] $py1]]
        set xc [dict get $centres $side $count]
        foreach end {top bottom} {
            lassign [dict get $ends $end] py0 py1
            dict lappend found b [list [expr {$xc - $pad}] $py0 [expr {$xc + $pad}] $py1]
        }
    }
    set reach [biasnet_reach $params]
    dict set found extent [list [expr {$x - $reach}] $y [expr {$x + $reach}] [expr {$y + $height}]]
    return $found
}

# height of the drawn pair, heads included, in internal units
proc tilco::biasnet_height {params} {
    variable biasnet_rule
    return [expr {[iu [dict get $params l]] + 2 * [iu [dict get $biasnet_rule head]]}]
}

# half the width of the drawn pair, dummies included, in internal units
proc tilco::biasnet_reach {params} {
    variable biasnet_rule
    set width [iu [dict get $params w]]
    set pitch [expr {$width + [iu [dict get $biasnet_rule space]]}]
    return [expr {$pitch / 2 + [dict get $params segments] * $pitch + $width / 2}]
}

proc tilco::biasnet_draw {params} {
    set body [biasnet_body $params 0 0]
    lassign [dict get $body extent] x0 y0 x1 y1
    lassign [ring_around [dict get $params ring] $x0 $y0 $x1 $y1 b] rx0 ry0 rx1 ry1

    # dummies to the ring
    foreach pad [dict get $body b] {
        lassign $pad px0 py0 px1 py1
        if {$px0 < 0} {
            rect metal1 $rx0 $py0 $px0 $py1
        } else {
            rect metal1 $px1 $py0 $rx1 $py1
        }
    }

    foreach net {c p n} {
        port_label $net metal1 {*}[lindex [dict get $body $net] 0]
    }
}

# Each string is one schematic device of the whole length, which LVS matches
# after it merges the drawn segments in series. The schematic uses the kit's
# generic res_high_po, which takes the width as W, because a symbol cannot
# pick the fixed-width model by name for each cell.
proc tilco::biasnet_symbol {params} {
    return [list W [dict get $params w] L [dict get $params length]]
}
