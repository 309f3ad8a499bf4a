# Differential 4-bit bank. Each group k of a mimarray set sits in series with
# an nfet_01v8 switch from its bottom plate (d_pk, d_nk) to b, and code bit
# ck turns both halves on. When a bit is off, a res_high_po divider from vl
# to b holds its switch drain at half of vl, so the drain swings about 0.9 V
# and not about 1.8 V, where the tank swing would take it past the rating.
# The widest switch, bit 3, sits next to the axis and its gate bar lowest,
# so the largest currents take the shortest paths across the axis. The
# sources return across the axis on met3 over their tap strip.

namespace eval tilco {
    # switch and divider rows in um; the implant of a res_high_po head
    # reaches 0.29 beyond its segment, which the divider gap covers
    variable mim_bank [dict create axis_gap 1.5 strip_gap 1.2 bus_clear 1.0 tap_clear 0.6 tap 0.6 \
        connector 0.4 track_clear 0.2 via 0.6 divider_gap 1.2 divider_clear 1.0 pad 0.4 pad_drop 1.0 \
        vl 0.6 source_tap 2.0 source_via 0.8 tap_inset 0.12 via_inset 0.1 drop_clear 0.3 riser_clear 0.34 \
        connector_wide 0.6]
}

proc tilco::mimbank_defaults {} {
    return {array vco l 0.15 finger_width 6.5 fingers {3 9 16 32} hold hold lsb_ff 30 tolerance 25 axis x=0 ring ptap}
}

proc tilco::mimbank_check {params} {
    set name mimbank
    require $name $params {array l finger_width fingers hold lsb_ff tolerance axis ring}
    if {[catch {resolve mimarray [dict get $params array]} array]} {
        error "$name: parameter array: $array"
    }
    check_number $name $params l 0.15
    set width [check_number $name $params finger_width]
    finger_width $name $width 1 1
    set fingers [dict get $params fingers]
    if {[llength $fingers] != 4} {
        error "$name: parameter fingers must list the switch fingers of 4 bits, not '$fingers'"
    }
    foreach count $fingers {
        if {![string is integer -strict $count] || $count < 2} {
            error "$name: parameter fingers holds '$count', not a whole number of at least 2"
        }
    }
    if {[catch {resolve biasnet [dict get $params hold]} hold]} {
        error "$name: parameter hold: $hold"
    }
    if {[dict get $hold segments] % 2} {
        error "$name: parameter hold names a biasnet set of [dict get $hold segments] segments, but the divider ends must lie at the bottom, which needs an even count"
    }
    dict set params hold_params $hold
    set lsb [dict get $params lsb_ff]
    if {![string is double -strict $lsb] || $lsb <= 0} {
        error "$name: parameter lsb_ff must be a positive capacitance in fF, not '$lsb'"
    }
    set tolerance [dict get $params tolerance]
    if {![string is double -strict $tolerance] || $tolerance <= 0 || $tolerance >= 100} {
        error "$name: parameter tolerance must be a percentage between 0 and 100, not '$tolerance'"
    }
    check_choice $name $params ring {ptap}
    if {[check_axis $name $params] ne "x=0"} {
        error "$name: parameter axis is '[dict get $params axis]', but the bank is drawn about x=0"
    }
    dict set params array_params $array
    dict set params switch_widths [lmap count $fingers {expr {$count * $width}}]
    return $params
}

proc tilco::mimbank_draw {params} {
    variable mim_bank
    foreach key [dict keys $mim_bank] {
        set $key [iu [dict get $mim_bank $key]]
    }
    set length [iu [dict get $params l]]
    set width [iu [dict get $params finger_width]]
    set array [dict get $params array_params]
    set hold [dict get $params hold_params]
    set groups [dict get $array groups]

    set body [mimarray_body $array 0 1]
    set buses [dict get $body buses]

    # Switch row under the buses, bit 3 next to the axis. Switch k and
    # divider k share a centre, so one met2 connector joins the bus, the
    # drain track and the divider tap; a place is as wide as the wider.
    set lowest [tcl::mathfunc::min {*}[lmap {net box} $buses {lindex $box 1}]]
    set above [expr {[rule strap_gap] + [rule strap_height] + [rule bar_gap] \
        + [llength $groups] * ([rule bar_height] + [rule bar_space])}]
    set ybot [expr {$lowest - $bus_clear - $above - $width}]
    set pitch [expr {$length + [rule licon] + 2 * [rule licon_poly]}]
    set reach [biasnet_reach $hold]
    set right [expr {-$axis_gap / 2}]
    set strips {}
    set drains {}
    set bars {}
    set centres {}
    set order {3 2 1 0}
    foreach index $order {
        set fingers [lindex [dict get $params fingers] $index]
        set span [expr {2 * [rule diff_licon] + [rule licon] + $fingers * $pitch}]
        set place [expr {max($span, 2 * $reach + $divider_gap)}]
        set x0 [expr {$right - ($place + $span) / 2}]
        set x0 [expr {$x0 - $x0 % 2}]
        lappend centres [expr {$x0 + $span / 2}]
        foreach half {p n} x [list $x0 [expr {-$x0 - $span}]] {
            set cols {b}
            set gates {}
            for {set finger 0} {$finger < $fingers} {incr finger} {
                lappend gates c$index
                lappend cols [expr {$finger % 2 ? "b" : "d_$half$index"}]
            }

            # an odd count ends on a drain, so half n runs the other way
            if {$half eq "n"} {
                set cols [lreverse $cols]
            }
            lappend strips [strip $x $ybot $width $length $cols $gates]
        }
        lappend drains d_p$index d_n$index
        lappend bars c$index
        set right [expr {$right - $place - $strip_gap}]
    }
    set points [row_wiring $strips [list $drains] $bars]

    # drain tracks past their end columns, to enclose the via1 there
    foreach point $points {
        lassign $point net layer xa xb ty0 ty1
        if {$layer ne "metal2"} continue
        set track_reach [expr {[rule met1_column] / 2 + $via_inset}]
        rect metal2 [expr {$xa - $track_reach}] $ty0 [expr {$xb + $track_reach}] $ty1
    }

    # A gate is fed by a li riser from every contact of its strap, not by the
    # one at its middle alone, so the gate current of an off switch meets
    # no long li run.
    foreach strip $strips {
        lassign [lindex [dict get $strip groups] 0] net middle top
        lassign [lsearch -inline -index 0 $points $net] net layer bx0 bx1 by0 by1
        set bar_reach [expr {[rule licon] / 2 + [iu 0.035]}]
        rect metal1 [expr {[lindex [dict get $strip columns] 0 1] - $bar_reach}] $by0 \
            [expr {[lindex [dict get $strip columns] end 1] + $bar_reach}] $by1
        set half [expr {[rule licon] / 2}]
        set my0 [expr {($by0 + $by1 - [rule licon]) / 2}]
        foreach column [lrange [dict get $strip columns] 1 end-1] {
            set xc [lindex $column 1]
            if {abs($xc - $middle) < $riser_clear} continue
            rect locali [expr {$xc - $half}] [expr {$top - [rule licon]}] [expr {$xc + $half}] [expr {$my0 + [rule licon]}]
            rect mcon [expr {$xc - $half}] $my0 [expr {$xc + $half}] [expr {$my0 + [rule licon]}]
        }
    }

    # dividers under the tap that takes the switch sources
    set tap_top [expr {$ybot - [rule poly_endcap] - $tap_clear}]
    set tap_bottom [expr {$tap_top - $source_tap}]
    set divider_top [expr {$tap_bottom - $divider_clear}]
    set dividers {}
    foreach centre $centres {
        lappend dividers [biasnet_pair $hold $centre $divider_top]
    }
    lassign [dict get [lindex $dividers 0] extent] dummy divider_bottom

    # connectors: up to 1, 2, 8 and 32 drain columns of bits 0 to 3, those
    # nearest the centre that clear the tracks reaching or passing the bit's
    # bus, rise to that bus, and the nearest also drops from the drain track
    # to the divider tap
    set half_connector [expr {$connector / 2}]
    set connectors {1 2 8 32}
    set drops {}
    foreach {strip_p strip_n} $strips centre $centres divider $dividers index $order {
        lassign [lsearch -inline -index 0 $points d_p$index] net layer tx0 tx1 ty0 ty1
        lassign [dict get $buses bot_p$index] bx0 by0 bx1 by1
        set chosen {}
        set columns [lmap column [dict get $strip_p columns] {
            expr {[lindex $column 0] eq "d_p$index" ? [lindex $column 1] : [continue]}
        }]
        foreach column [lsort -command [list tilco::nearer $centre] $columns] {
            set clear 1
            foreach track [dict get $body tracks] {
                lassign $track group cx0 cx1
                set track_bottom [lindex [dict get $buses bot_p$group] 1]
                if {$track_bottom <= $by1 && $column + $connector_wide / 2 + $track_clear > $cx0 \
                    && $column - $connector_wide / 2 - $track_clear < $cx1} {
                    set clear 0
                }
            }
            if {$clear && [llength $chosen] < [lindex $connectors $index]} {
                lappend chosen $column
            }
        }
        if {$chosen eq ""} {
            error "mimbank: every drain column of bit $index lies under a track of the array"
        }
        lassign [lindex [dict get $divider c] 0] px0 py0 px1 py1
        set half_wide [expr {$connector_wide / 2}]
        foreach choice $chosen {
            set cx0 [expr {$choice - $half_wide}]
            set cx1 [expr {$choice + $half_wide}]
            foreach side {1 -1} {
                mirrored_rect $side metal2 $cx0 $ty0 $cx1 $by1
                mirrored_via $side via2 $cx0 $by0 $cx1 $by1
                if {$cx0 < $bx0} {
                    mirrored_rect $side metal3 $cx0 $by0 $bx0 $by1
                }
                if {$cx1 > $bx1} {
                    mirrored_rect $side metal3 $bx1 $by0 $cx1 $by1
                }
            }
        }
        set choice [lindex $chosen 0]
        set cx0 [expr {$choice - $half_connector}]
        set cx1 [expr {$choice + $half_connector}]
        set margin [iu 0.05]
        set drop [list [expr {min($cx0, $centre - $half_connector - $margin)}] \
            [expr {max($cx1, $centre + $half_connector + $margin)}]]
        lappend drops $drop
        foreach side {1 -1} {
            mirrored_rect $side metal2 [lindex $drop 0] $py0 [lindex $drop 1] $ty1
            mirrored_rect $side via1 [expr {$centre - $half_connector}] $py0 [expr {$centre + $half_connector}] $py1
        }
    }

    # divider ends: vl through a via to its bus below, b on met1 to a tap
    set vl_top [expr {$divider_bottom - $pad_drop}]
    set vl_bottom [expr {$vl_top - $vl}]
    set lower_top [expr {$vl_bottom - $pad_drop}]
    set lower_bottom [expr {$lower_top - $tap}]
    set middle_y [expr {($divider_top + $divider_bottom) / 2}]
    set half_pad [expr {$pad / 2}]
    foreach divider $dividers {
        lassign [lindex [dict get $divider p] 0] px0 py0 px1 py1
        set middle [expr {($px0 + $px1) / 2}]
        set via_top [expr {$py0 - [iu 0.3]}]
        foreach side {1 -1} {
            mirrored_rect $side metal1 [expr {$middle - $half_pad}] $vl_top [expr {$middle + $half_pad}] $py1
            mirrored_rect $side via1 [expr {$middle - $half_pad}] [expr {$vl_top + [iu 0.1]}] \
                [expr {$middle + $half_pad}] $via_top
            mirrored_rect $side metal2 [expr {$middle - $half_pad}] $vl_bottom [expr {$middle + $half_pad}] $via_top
        }
        foreach pad [concat [dict get $divider n] [dict get $divider b]] {
            lassign $pad px0 py0 px1 py1
            foreach side {1 -1} {
                if {$py1 < $middle_y} {
                    mirrored_rect $side metal1 $px0 $lower_top $px1 $py0
                } else {
                    mirrored_rect $side metal1 $px0 $py1 $px1 $tap_bottom
                }
            }
        }
    }

    # gate labels on the axis
    foreach point $points {
        lassign $point net layer x0 x1 y0 y1
        if {$layer eq "metal1"} {
            port_label $net metal1 [expr {-$half_connector}] $y0 $half_connector $y1
        }
    }

    # ring, the two taps, which reach it at both ends, and the vl bus
    lassign [extent] ex0 ey0 ex1 ey1
    set ring [ring_around ptap $ex0 [expr {min($ey0, $lower_bottom)}] $ex1 $ey1 b]
    lassign $ring rx0 ry0 rx1 ry1
    set inner_left [expr {$rx0 + [rule ring_width]}]
    tap_strip $inner_left $tap_bottom [expr {-$inner_left}] $tap_top $tap_inset $source_via
    tap_strip $inner_left $lower_bottom [expr {-$inner_left}] $lower_top
    rect metal2 $inner_left $vl_bottom [expr {-$inner_left}] $vl_top
    port_label vl metal2 [expr {-$half_connector}] $vl_bottom $half_connector $vl_top
    foreach strip $strips {
        foreach column [dict get $strip columns] {
            lassign $column net xc
            if {$net ne "b"} continue
            set half [expr {[rule met1_column] / 2}]
            rect metal1 [expr {$xc - $half}] $tap_bottom [expr {$xc + $half}] $ybot
        }
    }

    # Sources return across the axis on met3 over the tap strip, which meets
    # it through via1 and via2 wherever the drops leave room. Met3 over the
    # dividers and drops would couple each drain to b, the most for bit 0.
    # Magic keeps one contact per place on the met2 plane, so via1 takes the
    # lower edge of the strip and via2 the upper.
    set edges [list $inner_left]
    foreach drop [lsort -integer -index 0 $drops] {
        lassign $drop dx0 dx1
        lappend edges [expr {$dx0 - $drop_clear}] [expr {$dx1 + $drop_clear}]
    }
    lappend edges [expr {-$axis_gap / 2}]
    foreach {sx0 sx1} $edges {
        if {$sx1 - $sx0 < [iu 1.0]} continue
        foreach side {1 -1} {
            if {$sx1 < -$axis_gap / 2} {
                mirrored_rect $side metal3 $sx0 $tap_bottom $sx1 $tap_top
            } else {
                mirrored_rect $side metal3 $sx0 $tap_bottom [expr {-$sx0}] $tap_top
            }
        }
        foreach side {1 -1} {
            mirrored_rect $side metal2 $sx0 $tap_bottom $sx1 $tap_top
            mirrored_via $side via1 [expr {$sx0 + $via_inset}] $tap_bottom [expr {$sx1 - $via_inset}] \
                [expr {$tap_bottom + $source_via}]
            mirrored_via $side via2 [expr {$sx0 + $via_inset}] [expr {$tap_top - $source_via}] \
                [expr {$sx1 - $via_inset}] $tap_top
        }
    }

    # array dummies to the ring through the gap above the lower dummy row
    lassign [dict get $body dummy] dx0 dx1
    lassign [dict get $body gap] gy0 gy1
    foreach side {1 -1} {
        mirrored_rect $side via2 [expr {$dx0 + $via / 2}] $gy0 [expr {$dx0 + $via / 2 + $via}] $gy1
        mirrored_rect $side metal2 $rx0 $gy0 [expr {$dx0 + $via / 2 + $via}] $gy1
        mirrored_rect $side via1 $rx0 $gy0 $inner_left $gy1
    }

    foreach net {top_p top_n} {
        port_label $net {*}[dict get [dict get $body ports] $net]
    }
}

# the divider pair of half p centred on x with its top at y, and its mirror
# image in half n; returns the body of half p
proc tilco::biasnet_pair {params x y} {
    set height [biasnet_height $params]
    set body [biasnet_body $params $x [expr {$y - $height}]]
    biasnet_body $params [expr {-$x}] [expr {$y - $height}]
    return $body
}

proc tilco::nearer {middle a b} {
    expr {abs($a - $middle) < abs($b - $middle) ? -1 : (abs($a - $middle) > abs($b - $middle) ? 1 : 0)}
}

# A horizontal p-tap with its contacts, li and met1: one row of contacts, or
# contacts inset by the given amount with mcon kept clear of the lower edge,
# where via1 lands.
proc tilco::tap_strip {x0 y0 x1 y1 {inset {}} {lower 0}} {
    set contact [rule licon]
    if {$inset eq ""} {
        set inset [expr {($y1 - $y0 - $contact) / 2}]
    }
    foreach layer {psd locali metal1} {
        rect $layer $x0 $y0 $x1 $y1
    }
    rect psc [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    rect mcon [expr {$x0 + $inset}] [expr {$y0 + max($inset, $lower + [iu 0.1])}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
}

proc tilco::mimbank_symbol {params} {
    set array [dict get $params array_params]
    set hold [dict get $params hold_params]
    set values [list W [dict get $array unit] L [dict get $array unit]]
    foreach count [dict get $array groups] width [dict get $params switch_widths] index {0 1 2 3} {
        lappend values M$index $count
        lappend values SW$index $width
    }
    lappend values SL [dict get $params l] RW [dict get $hold w] RL [dict get $hold length]
    return $values
}
