# Mode switch pair: device p (d_p, s_p) left of the axis, device n (d_n, s_n)
# its mirror image, one gate g. In every row the drain track and the source
# track are met2 and met3 in parallel. Over each device a drain plate covers
# the outer half of the rows and a source plate the inner half, each of met4
# and met5 in parallel and fed by via3 from the tracks of its net beneath it,
# so no current runs along a strap beside the rows.
#
# With well isolated, each device sits in a p-well of its own over a deep
# n-well (w), with a p-tap ring as its body. Its gate and its body are fed
# from vg and vb through res_high_po resistors on the axis, so that the
# junction and gate capacitances of an off device act in series.

namespace eval tilco {
    # On-resistance times width at L 0.15 um, gate 1.8 V, ss and 125 C, as
    # signed off with Magic's resistance extraction: 1063 ohm um of the kit's
    # device, about 330 ohm um of licon and diffusion that Magic adds for every
    # finger, and the wiring of the plates, rounded up. It scales with L.
    variable modesw_ron_width 1600.0

    # space between plates and least plate width (met5.2, met5.1), via3 and
    # via4 areas inset in their metals, and the met3 inset of a track, since
    # met3.2 needs 0.3 um where the met2 tracks are 0.2 um apart
    variable modesw_rule [dict create plate_space 1.6 plate_min 1.6 via3_inset 0.07 via4_inset 0.31 track_inset 0.05]

    # isolated well, in um: gate strap width, the via1 landing at the inner
    # end of each gate bar and below each resistor end, the drop of a landing
    # below its resistor and its height, the gap between the two resistor
    # pairs, and the inset of a via1 at the end of a met2 route
    variable modesw_well [dict create strap 1.0 landing 0.4 drop 1.0 route 0.6 pair_gap 2.0 via_inset 0.1]
}

proc tilco::modesw_defaults {} {
    return {ron 4.0 l 0.15 finger_width 5 row_fingers 40 well substrate feed hold axis x=0 ring ptap}
}

proc tilco::modesw_check {params} {
    variable modesw_ron_width
    variable modesw_rule
    set name modesw
    require $name $params {ron l finger_width row_fingers axis ring well feed}
    set ron [dict get $params ron]
    if {![string is double -strict $ron] || $ron <= 0} {
        error "$name: parameter ron must be a positive resistance in ohm, not '$ron'"
    }
    set l [check_number $name $params l 0.15]
    set width [check_number $name $params finger_width 5.0]
    set limit [check_count $name $params row_fingers 2 2]
    check_choice $name $params well {substrate isolated}
    check_choice $name $params ring {ptap}
    check_axis $name $params

    # Both ends of a feed resistor must lie at the bottom of its pair, where
    # the landings are, which needs an even segment count.
    if {[catch {resolve biasnet [dict get $params feed]} feed]} {
        error "$name: parameter feed: $feed"
    }
    if {[dict get $feed segments] % 2} {
        error "$name: parameter feed names a biasnet set of [dict get $feed segments] segments, but both ends of a feed resistor must lie at the bottom, which needs an even count"
    }
    dict set params feed_params $feed

    set needed [expr {$modesw_ron_width * $l / 0.15 / $ron}]
    set fingers [expr {int(ceil($needed / $width - 1e-9))}]
    set rows [expr {int(ceil(double($fingers) / $limit))}]
    set count [expr {int(ceil(double($fingers) / $rows))}]
    incr count [expr {$count % 2}]
    dict set params rows $rows
    dict set params fingers [expr {$rows * $count}]
    dict set params w [expr {$rows * $count * $width}]
    dict set params row_count $count

    # each plate covers half a row less half the plate space
    set plate [expr {([modesw_span $params] - [iu [dict get $modesw_rule plate_space]]) / 2}]
    if {$plate < [iu [dict get $modesw_rule plate_min]]} {
        error "$name: $count fingers a row give plates [um $plate] um wide, below the [dict get $modesw_rule plate_min] um\
            of met5, so ron $ron ohm is too high to draw"
    }
    return $params
}

# Rows of fingers of both devices, the inner diffusion edges at -inner and
# inner, with their met2 and met3 tracks. gates holds the gate nets of p and
# n; one net gives one bar across both devices in every row. Returns the
# wiring points of row_wiring, the band of each row that the plates may
# feed, and the met3 tracks of each net.
proc tilco::modesw_rows {params inner gates} {
    variable modesw_rule
    set length [iu [dict get $params l]]
    set width [iu [dict get $params finger_width]]
    set count [dict get $params row_count]
    set pitch [row_pitch $width 1]
    set span [modesw_span $params]
    set inset [iu [dict get $modesw_rule track_inset]]

    # fingers, met2 tracks and gate bars
    set points {}
    set bands {}
    set tracks {}
    for {set row 0} {$row < [dict get $params rows]} {incr row} {
        set pair {}
        foreach side {p n} x0 [list [expr {-$inner - $span}] $inner] gate $gates {
            set cols [list s_$side]
            set nets {}
            for {set i 0} {$i < $count} {incr i} {
                lappend nets $gate
                lappend cols [expr {$i % 2 ? "s_$side" : "d_$side"}]
            }
            lappend pair [strip $x0 [expr {$row * $pitch}] $width $length $cols $nets]
        }
        if {[lindex $gates 0] eq [lindex $gates 1]} {
            set wiring [row_wiring $pair {{d_p d_n} {s_p s_n}} [lrange $gates 0 0]]
        } else {
            set wiring {}
            foreach strip $pair side {p n} gate $gates {
                lappend wiring {*}[row_wiring [list $strip] [list d_$side s_$side] [list $gate]]
            }
        }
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
            dict lappend tracks $net [list [expr {$xa - $half}] [expr {$xb + $half}] $y0 $y1]
            set strip [lindex $pair [expr {[string index $net end] eq "p" ? 0 : 1}]]
            foreach column [dict get $strip columns] {
                lassign $column name xc
                if {$name ne $net && $xc > $xa && $xc < $xb} {
                    via_area via2 [expr {$xc - [iu 0.14]}] [expr {$y0 + [iu 0.025]}] [expr {$xc + [iu 0.14]}] [expr {$y1 - [iu 0.025]}]
                }
            }
        }
    }
    return [dict create points $points bands $bands tracks $tracks]
}

# width of the diffusion of one device, in internal units
proc tilco::modesw_span {params} {
    set length [iu [dict get $params l]]
    return [expr {2 * [rule diff_licon] + [rule licon] + [dict get $params row_count] \
        * ($length + [rule licon] + 2 * [rule licon_poly])}]
}

# Plates: drain over the outer half of each side, source over the inner,
# with via4 row by row so that the extraction spreads the current over both
# metals. The source plate reaches in to near. Returns the plates as
# {net x0 y0 x1 y1}.
proc tilco::modesw_plates {params rows inner near} {
    variable modesw_rule
    set span [modesw_span $params]
    set bands [dict get $rows bands]
    set tracks [dict get $rows tracks]
    set space [iu [dict get $modesw_rule plate_space]]
    set via3 [iu [dict get $modesw_rule via3_inset]]
    set via4 [iu [dict get $modesw_rule via4_inset]]
    set py0 [lindex $bands 0 0]
    set py1 [lindex $bands end 1]
    set outer [expr {$inner + $span}]
    set middle [expr {$inner + $span / 2}]
    set plates {}
    foreach sign {-1 1} side {p n} {
        foreach net [list d_$side s_$side] far [list $outer [expr {$middle - $space / 2}]] \
            near [list [expr {$middle + $space / 2}] $near] {
            set x0 [expr {min($sign * $far, $sign * $near)}]
            set x1 [expr {max($sign * $far, $sign * $near)}]
            rect metal4 $x0 $py0 $x1 $py1
            rect metal5 $x0 $py0 $x1 $py1
            foreach band $bands {
                lassign $band y0 y1
                via_area via4 [expr {$x0 + $via4}] [expr {$y0 + $via4}] [expr {$x1 - $via4}] [expr {$y1 - $via4}]
            }
            foreach track [dict get $tracks $net] {
                lassign $track tx0 tx1 ty0 ty1
                via_area via3 [expr {max($tx0, $x0) + $via3}] [expr {$ty0 + $via3}] [expr {min($tx1, $x1) - $via3}] [expr {$ty1 - $via3}]
            }
            lappend plates [list $net $x0 $py0 $x1 $py1]
        }
    }
    return $plates
}

proc tilco::modesw_draw {params} {
    variable modesw_rule
    if {[dict get $params well] eq "isolated"} {
        return [modesw_isolated $params]
    }
    set gap [iu 2.0]
    set span [modesw_span $params]
    set rows [modesw_rows $params [expr {$gap / 2}] {g g}]
    set points [dict get $rows points]
    set space [iu [dict get $modesw_rule plate_space]]
    set plates [modesw_plates $params $rows [expr {$gap / 2}] [expr {$space / 2}]]
    set outer [expr {$gap / 2 + $span}]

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

# Isolated wells. From the axis out, each half holds a resistor column that
# both halves share, a substrate tap strip, the n-well band of the deep
# n-well, the body ring and the device. The body ring keeps 1 um from the row
# ends because Magic, reading the GDS, grows a p-well only around diffusion
# and tap and closes gaps up to about 1.1 um, so that each row's p-well
# joins the ring's there and no row body floats.
proc tilco::modesw_isolated {params} {
    variable modesw_well
    variable ring_nwell
    foreach key [dict keys $modesw_well] {
        set $key [iu [dict get $modesw_well $key]]
    }
    set feed [dict get $params feed_params]
    set span [modesw_span $params]
    set ring_width [rule ring_width]
    set clear [rule ring_clear]
    set nwell_clear [iu [dict get $ring_nwell clear]]
    set nwell_outside [iu [dict get $ring_nwell outside]]
    set tap_inside [iu [dict get $ring_nwell tap_inside]]

    set reach [biasnet_reach $feed]
    set strip_x0 [expr {$reach + $clear}]
    set band_x0 [expr {$strip_x0 + $ring_width + $clear}]
    set body_x0 [expr {$band_x0 + $nwell_outside + $nwell_clear}]
    set inner [expr {$body_x0 + $ring_width + $clear}]

    set rows [modesw_rows $params $inner {g_p g_n}]
    set plates [modesw_plates $params $rows $inner $inner]
    set bars {}
    foreach point [dict get $rows points] {
        if {[lindex $point 0] eq "g_n"} {
            lappend bars $point
        }
    }
    set top [tcl::mathfunc::max {*}[lmap bar $bars {lindex $bar 5}]]
    set bottom [expr {-[rule poly_endcap]}]

    # body rings, with the deep n-well and its band around them; one n-tap
    # ring keeps the port w and the other is joined to it across the top
    set box [list [expr {$inner - $clear}] [expr {$bottom - $clear}] [expr {$inner + $span + $clear}] [expr {$top + $clear}]]
    foreach side {-1 1} net {b_p b_n} {
        set body [tap_ring p {*}[mirrored_box $side $box] $net]
        lassign $body bx0 by0 bx1 by1
        unport $net metal1 $bx0 $by0 [expr {$bx0 + $ring_width}] [expr {$by0 + $ring_width}]
        nwell_ring {*}$body w
    }
    lassign $body bx0 by0 bx1 by1
    set ntap [expr {$bx0 - $nwell_clear + $tap_inside}]
    set ntap_y0 [expr {$by0 - $nwell_clear + $tap_inside}]
    erase_label [expr {$ntap - $ring_width}] [expr {$ntap_y0 - $ring_width}] $ntap $ntap_y0
    set body_y0 [expr {[lindex $box 1] - $ring_width}]

    # the n-tap rings joined on met2 across their top sides
    set ntap_y0 [expr {$by1 + $nwell_clear - $tap_inside}]
    set ntap_y1 [expr {$ntap_y0 + $ring_width}]
    rect metal2 [expr {-$ntap}] $ntap_y0 $ntap $ntap_y1
    foreach side {-1 1} {
        mirrored_via $side via1 [expr {$ntap - $ring_width + $via_inset}] [expr {$ntap_y0 + $via_inset}] \
            [expr {$ntap - $via_inset}] [expr {$ntap_y1 - $via_inset}]
    }

    # resistor pairs on the axis: body feeds below, gate feeds above
    set height [biasnet_height $feed]
    set lower [biasnet_body $feed 0 0]
    set upper [biasnet_body $feed 0 [expr {$height + $pair_gap}]]
    port_label vb metal1 {*}[lindex [dict get $lower c] 0]
    port_label vg metal1 {*}[lindex [dict get $upper c] 0]

    # a via1 landing below the free end of each resistor, and met2 out from it
    set routes {}
    foreach pair [list $lower $upper] {
        lassign [lindex [dict get $pair n] 0] px0 py0 px1 py1
        set middle [expr {($px0 + $px1) / 2}]
        set y1 [expr {[lindex [dict get $pair extent] 1] - $drop + $route}]
        set y0 [expr {$y1 - $route}]
        foreach side {-1 1} {
            mirrored_rect $side metal1 [expr {$middle - $landing / 2}] $y0 [expr {$middle + $landing / 2}] $py1
            mirrored_via $side via1 [expr {$middle - $landing / 2}] [expr {$y0 + $via_inset}] [expr {$middle + $landing / 2}] \
                [expr {$y1 - $via_inset}]
        }
        lappend routes [list [expr {$middle - $landing / 2}] $y0 $y1]
        foreach pad [dict get $pair b] {
            lassign $pad px0 py0 px1 py1
            if {$px0 > 0} {
                foreach side {-1 1} {
                    mirrored_rect $side metal1 $px1 $py0 [expr {$strip_x0 + $ring_width}] $py1
                }
            }
        }
    }

    # body feed to the inner side of the body ring
    lassign [lindex $routes 0] rx0 ry0 ry1
    if {$ry0 < $body_y0} {
        error "modesw: the body feed at [um $ry0] um passes below the body ring at [um $body_y0] um"
    }
    foreach side {-1 1} {
        mirrored_rect $side metal2 $rx0 $ry0 [expr {$body_x0 + $ring_width}] $ry1
        mirrored_via $side via1 [expr {$body_x0 + $via_inset}] [expr {$ry0 + $via_inset}] \
            [expr {$body_x0 + $ring_width - $via_inset}] [expr {$ry1 - $via_inset}]
    }

    # gate strap on met3 over the n-tap ring, fed on met2 from the inner end
    # of every gate bar, which crosses the body ring on met2, and from the
    # gate feed
    set strap_x1 [expr {$ntap - $ring_width / 2 + $strap / 2}]
    set strap_x0 [expr {$strap_x1 - $strap}]
    lassign [lindex $routes 1] gx0 gy0 gy1
    if {$gy1 > $ntap_y0 - $landing && $gy0 < $ntap_y1 + $landing} {
        error "modesw: the gate feed at [um $gy0] um meets the met2 that joins the n-tap rings at [um $ntap_y0] um"
    }
    set ys [list $gy0 $gy1]
    foreach bar $bars {
        lassign $bar net layer bx0 bx1 by0 by1
        lappend ys $by0 $by1
        foreach side {-1 1} {
            mirrored_rect $side metal1 [expr {$inner - $landing}] $by0 $bx0 $by1
            mirrored_via $side via1 [expr {$inner - $landing}] $by0 $inner $by1
            mirrored_rect $side metal2 $strap_x0 $by0 $inner $by1
            mirrored_via $side via2 $strap_x0 $by0 $strap_x1 $by1
        }
    }
    foreach side {-1 1} net {g_p g_n} {
        mirrored_rect $side metal2 $gx0 $gy0 $strap_x1 $gy1
        mirrored_via $side via2 $strap_x0 $gy0 $strap_x1 $gy1
        mirrored_rect $side metal3 $strap_x0 [tcl::mathfunc::min {*}$ys] $strap_x1 [tcl::mathfunc::max {*}$ys]
        box values {*}[mirrored_box $side [list $strap_x0 $gy0 $strap_x1 $gy1]]
        label $net c metal3
    }

    foreach plate $plates {
        port_label {*}[linsert $plate 1 metal5]
    }

    # substrate ring, and a tap strip on each side of the resistors that
    # reaches it at both ends and takes the dummies
    lassign [extent] x0 y0 x1 y1
    lassign [ring_around [dict get $params ring] $x0 $y0 $x1 $y1 b] rx0 ry0 rx1 ry1
    set inset [expr {($ring_width - [rule licon]) / 2}]
    foreach side {-1 1} {
        tap_strip {*}[mirrored_box $side [list $strip_x0 [expr {$ry0 + $ring_width}] [expr {$strip_x0 + $ring_width}] \
            [expr {$ry1 - $ring_width}]]] $inset
    }
}

# turns the port label of net in the box into a plain label
proc tilco::unport {net layer x0 y0 x1 y1} {
    erase_label $x0 $y0 $x1 $y1
    box values $x0 $y0 $x1 $y1
    label $net c $layer
}

proc tilco::erase_label {x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    erase labels
}

proc tilco::modesw_view {params} {
    return [expr {[dict get $params well] eq "isolated" ? "tilco_modesw_iso" : "tilco_modesw"}]
}

# The isolated view also takes the width and whole length of each feed
# resistor, one schematic device for its string of segments.
proc tilco::modesw_symbol {params} {
    set values [list W [dict get $params w] L [dict get $params l]]
    if {[dict get $params well] eq "isolated"} {
        set feed [dict get $params feed_params]
        lappend values RW [dict get $feed w] RL [dict get $feed length]
    }
    return $values
}
