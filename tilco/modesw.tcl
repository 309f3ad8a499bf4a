# Mode switch pair: device p (d_p, s_p) left of the axis, device n (d_n, s_n)
# its mirror image, one gate g. In every row the drain track and the source
# track are met2 and met3 in parallel. Over each device a drain plate covers
# the outer half of the rows and a source plate the inner half, each of met4
# and met5 in parallel and fed by via3 from the tracks of its net beneath it,
# so no current runs along a strap beside the rows.

namespace eval tilco {
    # On-resistance times width at L 0.15 um, gate 1.8 V, ss and 125 C, as
    # signed off with Magic's resistance extraction: 1063 ohm um of the kit's
    # device, about 330 ohm um of licon and diffusion that Magic adds for every
    # finger, and the wiring of the plates, rounded up. It scales with L.
    variable modesw_ron_width 1600.0

    # space between plates (met5.2), via3 and via4 areas inset in their
    # metals, and the met3 inset of a track, since met3.2 needs 0.3 um where
    # the met2 tracks are 0.2 um apart
    variable modesw_rule [dict create plate_space 1.6 via3_inset 0.07 via4_inset 0.31 track_inset 0.05]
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
    variable modesw_rule
    set length [iu [dict get $params l]]
    set width [iu [dict get $params finger_width]]
    set count [dict get $params row_count]
    set gap [iu 2.0]
    set pitch [row_pitch $width 1]
    set span [expr {2 * [rule diff_licon] + [rule licon] + $count * ($length + [rule licon] + 2 * [rule licon_poly])}]
    set inset [iu [dict get $modesw_rule track_inset]]

    # fingers, met2 tracks and gate bars
    set points {}
    set bands {}
    for {set row 0} {$row < [dict get $params rows]} {incr row} {
        set pair {}
        foreach side {p n} x0 [list [expr {-$gap / 2 - $span}] [expr {$gap / 2}]] {
            set cols [list s_$side]
            set gates {}
            for {set i 0} {$i < $count} {incr i} {
                lappend gates g
                lappend cols [expr {$i % 2 ? "s_$side" : "d_$side"}]
            }
            lappend pair [strip $x0 [expr {$row * $pitch}] $width $length $cols $gates]
        }
        set wiring [row_wiring $pair {{d_p d_n} {s_p s_n}} {g}]
        lappend points {*}$wiring
        set reach [expr {[rule track_margin] + $inset}]
        lappend bands [list [expr {[dict get [lindex $pair 0] ybot] + $reach}] [expr {[dict get [lindex $pair 0] ytop] - $reach}]]

        # met3 over each track, with via2 over the columns of the other net
        foreach point $wiring {
            lassign $point net layer xa xb ty0 ty1
            if {$layer ne "metal2"} continue
            set half [expr {[rule met1_column] / 2}]
            set y0 [expr {$ty0 + $inset}]
            set y1 [expr {$ty1 - $inset}]
            rect metal3 [expr {$xa - $half}] $y0 [expr {$xb + $half}] $y1
            lappend tracks($net) [list [expr {$xa - $half}] [expr {$xb + $half}] $y0 $y1]
            set strip [lindex $pair [expr {[string index $net end] eq "p" ? 0 : 1}]]
            foreach column [dict get $strip columns] {
                lassign $column name xc
                if {$name ne $net && $xc > $xa && $xc < $xb} {
                    via_area via2 [expr {$xc - [iu 0.14]}] [expr {$y0 + [iu 0.025]}] [expr {$xc + [iu 0.14]}] [expr {$y1 - [iu 0.025]}]
                }
            }
        }
    }

    # plates: drain over the outer half of each side, source over the inner,
    # with via4 row by row so that the extraction spreads the current over
    # both metals
    set space [iu [dict get $modesw_rule plate_space]]
    set via3 [iu [dict get $modesw_rule via3_inset]]
    set via4 [iu [dict get $modesw_rule via4_inset]]
    set py0 [lindex $bands 0 0]
    set py1 [lindex $bands end 1]
    set outer [expr {$gap / 2 + $span}]
    set middle [expr {$gap / 2 + $span / 2}]
    set plates {}
    foreach sign {-1 1} side {p n} {
        foreach net [list d_$side s_$side] far [list $outer [expr {$middle - $space / 2}]] \
            near [list [expr {$middle + $space / 2}] [expr {$space / 2}]] {
            set x0 [expr {min($sign * $far, $sign * $near)}]
            set x1 [expr {max($sign * $far, $sign * $near)}]
            rect metal4 $x0 $py0 $x1 $py1
            rect metal5 $x0 $py0 $x1 $py1
            foreach band $bands {
                lassign $band y0 y1
                via_area via4 [expr {$x0 + $via4}] [expr {$y0 + $via4}] [expr {$x1 - $via4}] [expr {$y1 - $via4}]
            }
            foreach track $tracks($net) {
                lassign $track tx0 tx1 ty0 ty1
                via_area via3 [expr {max($tx0, $x0) + $via3}] [expr {$ty0 + $via3}] [expr {min($tx1, $x1) - $via3}] [expr {$ty1 - $via3}]
            }
            lappend plates [list $net $x0 $py0 $x1 $py1]
        }
    }

    # gate straps at both ends of the bars
    set bars {}
    foreach point $points {
        if {[lindex $point 1] eq "metal1"} {
            lappend bars $point
        }
    }
    set strap [iu 2.0]
    lassign [lindex [straps $bars {g} $strap [expr {-$outer}] $outer] 0] net sx0 sx1 sy0 sy1
    port_label g metal3 $sx0 [expr {max($sy0, $sy1 - $strap)}] $sx1 $sy1

    # Signoff drives a port at the centre of its label, which is the centre of
    # each plate.
    foreach plate $plates {
        port_label {*}[linsert $plate 1 metal5]
    }
    lassign [extent] x0 y0 x1 y1
    axis_tap [ring_around [dict get $params ring] $x0 $y0 $x1 $y1 b]
}
