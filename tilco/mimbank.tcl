# Differential 4-bit bank. Each group k of a mimarray set sits in series with
# an nfet_01v8 switch from its bottom plate (d_pk, d_nk) to b, and code bit
# ck turns both halves on. When a bit is off, a res_high_po divider from vl
# to b holds its switch drain at half of vl, so the drain swings about 0.9 V
# and not about 1.8 V, where the tank swing would take it past the rating.

namespace eval tilco {
    # switch row clearances in um
    variable mim_bank [dict create axis_gap 1.5 strip_gap 1.2 bus_clear 1.0 tap_clear 0.6 tap 0.6 \
        connector 0.4 channel_clear 0.3 via 0.6]
}

proc tilco::mimbank_defaults {} {
    return {array vco l 0.15 finger_width 5.5 unit_fingers 4 hold hold axis x=0 ring ptap}
}

proc tilco::mimbank_check {params} {
    set name mimbank
    require $name $params {array l finger_width unit_fingers hold axis ring}
    if {[catch {resolve mimarray [dict get $params array]} array]} {
        error "$name: parameter array: $array"
    }
    check_number $name $params l 0.15
    set width [check_number $name $params finger_width]
    finger_width $name $width 1 1
    set fingers [check_count $name $params unit_fingers 2 2]
    check_choice $name $params ring {ptap}
    if {[check_axis $name $params] ne "x=0"} {
        error "$name: parameter axis is '[dict get $params axis]', but the bank is drawn about x=0"
    }
    dict set params array_params $array
    set widths {}
    foreach count [dict get $array groups] {
        lappend widths [expr {$count * $fingers * $width}]
    }
    dict set params switch_widths $widths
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
    set groups [dict get $array groups]
    set unit_fingers [dict get $params unit_fingers]

    set body [mimarray_body $array 0]
    set buses [dict get $body buses]

    # switch row under the buses, bit 0 next to the axis
    set lowest [tcl::mathfunc::min {*}[lmap {net box} $buses {lindex $box 1}]]
    set above [expr {[rule strap_gap] + [rule strap_height] + [rule bar_gap] \
        + [llength $groups] * ([rule bar_height] + [rule bar_space])}]
    set ybot [expr {$lowest - $bus_clear - $above - $width}]
    set pitch [expr {$length + [rule licon] + 2 * [rule licon_poly]}]
    set right [expr {-$axis_gap / 2}]
    set strips {}
    set drains {}
    set bars {}
    set index 0
    foreach count $groups {
        set fingers [expr {$count * $unit_fingers}]
        set span [expr {2 * [rule diff_licon] + [rule licon] + $fingers * $pitch}]
        set x0 [expr {$right - $span}]
        foreach half {p n} x [list $x0 [expr {-$right}]] {
            set cols {b}
            set gates {}
            for {set finger 0} {$finger < $fingers} {incr finger} {
                lappend gates c$index
                lappend cols [expr {$finger % 2 ? "b" : "d_$half$index"}]
            }
            lappend strips [strip $x $ybot $width $length $cols $gates]
        }
        lappend drains d_p$index d_n$index
        lappend bars c$index
        set right [expr {$x0 - $strip_gap}]
        incr index
    }
    set points [row_wiring $strips [list $drains] $bars]

    # drain connectors up to the buses, clear of the array's channel tracks
    set half_connector [expr {$connector / 2}]
    set index 0
    foreach {strip_p strip_n} $strips {
        set track [lsearch -inline -index 0 $points d_p$index]
        lassign $track net layer tx0 tx1 ty0 ty1
        set choice {}
        set middle [expr {([dict get $strip_p x0] + [dict get $strip_p x1]) / 2}]
        foreach column [lsort -real -command [list tilco::nearer $middle] \
            [lmap column [dict get $strip_p columns] {expr {[lindex $column 0] eq "d_p$index" ? [lindex $column 1] : [continue]}}]] {
            set clear 1
            foreach channel [dict get $body channels] {
                lassign $channel cx0 cx1
                if {$column + $half_connector + $channel_clear > $cx0 && $column - $half_connector - $channel_clear < $cx1} {
                    set clear 0
                }
            }
            if {$clear} {
                set choice $column
                break
            }
        }
        if {$choice eq ""} {
            error "mimbank: every drain column of bit $index lies under a channel of the array"
        }
        lassign [dict get $buses bot_p$index] bx0 by0 bx1 by1
        set cx0 [expr {$choice - $half_connector}]
        set cx1 [expr {$choice + $half_connector}]
        foreach side {1 -1} {
            mirrored_rect $side metal2 $cx0 $ty0 $cx1 $by1
            mirrored_rect $side via2 $cx0 $by0 $cx1 $by1
            if {$cx0 < $bx0} {
                mirrored_rect $side metal3 $cx0 $by0 $bx0 $by1
            }
        }
        incr index
    }

    # gate labels on the axis
    foreach point $points {
        lassign $point net layer x0 x1 y0 y1
        if {$layer eq "metal1"} {
            port_label $net metal1 [expr {-$half_connector}] $y0 $half_connector $y1
        }
    }

    # ring, then a p-tap strip under the switches that takes their sources
    lassign [extent] ex0 ey0 ex1 ey1
    set tap_top [expr {$ybot - [rule poly_endcap] - $tap_clear}]
    set tap_bottom [expr {$tap_top - $tap}]
    set ring [ring_around ptap $ex0 [expr {min($ey0, $tap_bottom)}] $ex1 $ey1 b]
    lassign $ring rx0 ry0 rx1 ry1
    set inner_left [expr {$rx0 + [rule ring_width]}]
    tap_strip $inner_left $tap_bottom [expr {-$inner_left}] $tap_top
    foreach strip $strips {
        foreach column [dict get $strip columns] {
            lassign $column net xc
            if {$net ne "b"} continue
            set half [expr {[rule met1_column] / 2}]
            rect metal1 [expr {$xc - $half}] $tap_bottom [expr {$xc + $half}] $ybot
        }
    }

    # array dummies to the ring through a row gap of the dummy columns
    lassign [dict get $body dummy] dx0 dx1
    lassign [lindex [dict get $body gaps] 0] gy0 gy1
    foreach side {1 -1} {
        mirrored_rect $side via2 [expr {$dx0 + $via / 2}] $gy0 [expr {$dx0 + $via / 2 + $via}] $gy1
        mirrored_rect $side metal2 $rx0 $gy0 [expr {$dx0 + $via / 2 + $via}] $gy1
        mirrored_rect $side via1 $rx0 $gy0 $inner_left $gy1
    }

    foreach {net shape} [dict get $body ports] {
        if {$net ne "b"} {
            port_label $net {*}$shape
        }
    }
}

proc tilco::nearer {middle a b} {
    expr {abs($a - $middle) < abs($b - $middle) ? -1 : (abs($a - $middle) > abs($b - $middle) ? 1 : 0)}
}

# a horizontal p-tap with its contacts, li and met1
proc tilco::tap_strip {x0 y0 x1 y1} {
    set contact [rule licon]
    set inset [expr {($y1 - $y0 - $contact) / 2}]
    foreach layer {psd locali metal1} {
        rect $layer $x0 $y0 $x1 $y1
    }
    foreach layer {psc mcon} {
        rect $layer [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }
}
