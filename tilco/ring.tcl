# Guard rings. A ptap ring is tap, licon, li and met1 on the substrate net; an
# nwell ring is an n-well band over the edge of a deep n-well that covers the
# box, with a contacted n-tap ring inside the band.

namespace eval tilco {
    # deep n-well edge to box, n-well band outside and inside that edge, and
    # the n-tap inside the band, in um
    variable ring_nwell [dict create clear 2.0 outside 0.5 inside 1.6 tap_inside 1.2]

    # opening of a ptap_open ring, in um, well above the tap, li, met1 and
    # implant spacing between its two ends
    variable ring_gap 2.0
}

proc tilco::ring_defaults {} {
    return {ring ptap width 20 height 20 axis x=0}
}

proc tilco::ring_check {params} {
    set name ring
    require $name $params {ring width height axis}
    check_choice $name $params ring {ptap nwell}
    set least [expr {[dict get $params ring] eq "nwell" ? 3.0 : 1.0}]
    foreach key {width height} {
        set value [check_number $name $params $key $least]
        if {[iu $value] % 2} {
            error "$name: parameter $key is $value um, which does not centre on the 5 nm grid"
        }
    }
    check_axis $name $params
    return $params
}

proc tilco::ring_draw {params} {
    set half_width [expr {[iu [dict get $params width]] / 2}]
    set half_height [expr {[iu [dict get $params height]] / 2}]
    set kind [dict get $params ring]
    set net [expr {$kind eq "nwell" ? "w" : "b"}]
    ring_around $kind [expr {-$half_width}] [expr {-$half_height}] $half_width $half_height $net
}

# Draws the ring of the given kind around the box and labels its net. A
# ptap_open ring is a ptap ring open at the middle of its bottom side, so that
# it makes no shorted turn around a spiral. Returns the outer box of the ring.
proc tilco::ring_around {kind x0 y0 x1 y1 net} {
    variable ring_gap
    switch -- $kind {
        ptap - ptap_open {
            set clear [rule ring_clear]
            set gap [expr {$kind eq "ptap_open" ? [iu $ring_gap] : 0}]
            return [tap_ring p [expr {$x0 - $clear}] [expr {$y0 - $clear}] [expr {$x1 + $clear}] [expr {$y1 + $clear}] $net $gap]
        }
        nwell {
            return [nwell_ring $x0 $y0 $x1 $y1 $net]
        }
        none {
            return [list $x0 $y0 $x1 $y1]
        }
        default {
            error "ring: no ring of kind '$kind'"
        }
    }
}

# a tap ring whose inner edge is the given box, labelled at its lower left
# corner, and closed unless gap (internal units) opens its bottom side about
# the ring's vertical centre line
proc tilco::tap_ring {type x0 y0 x1 y1 net {gap 0}} {
    set width [rule ring_width]
    set ox0 [expr {$x0 - $width}]
    set oy0 [expr {$y0 - $width}]
    set ox1 [expr {$x1 + $width}]
    set oy1 [expr {$y1 + $width}]
    set contact [rule licon]
    set inset [expr {($width - $contact) / 2}]

    # pieces of the bottom side
    set bottom [list [list $ox0 $ox1]]
    if {$gap > 0} {
        if {($ox0 + $ox1 + $gap) % 2} {
            error "ring: a gap of [um $gap] um does not centre on the 5 nm grid between x = [um $ox0] and [um $ox1]"
        }
        set left [expr {($ox0 + $ox1 - $gap) / 2}]
        set right [expr {$left + $gap}]
        if {$left - $ox0 < $width} {
            error "ring: a gap of [um $gap] um leaves no bottom side between x = [um $ox0] and [um $ox1]"
        }
        set bottom [list [list $ox0 $left] [list $right $ox1]]
    }

    foreach layer [list ${type}sd locali metal1] {
        foreach piece $bottom {
            lassign $piece px0 px1
            rect $layer $px0 $oy0 $px1 [expr {$oy0 + $width}]
        }
        rect $layer $ox0 [expr {$oy1 - $width}] $ox1 $oy1
        rect $layer $ox0 $oy0 [expr {$ox0 + $width}] $oy1
        rect $layer [expr {$ox1 - $width}] $oy0 $ox1 $oy1
    }

    # contact rows end an inset from every corner and from the gap
    set offset [expr {$width + $contact}]
    foreach layer [list ${type}sc mcon] {
        foreach piece $bottom {
            lassign $piece px0 px1
            rect $layer [expr {$px0 + $inset}] [expr {$oy0 + $inset}] [expr {$px1 - $inset}] [expr {$oy0 + $inset + $contact}]
        }
        rect $layer [expr {$ox0 + $inset}] [expr {$oy1 - $inset - $contact}] [expr {$ox1 - $inset}] [expr {$oy1 - $inset}]
        rect $layer [expr {$ox0 + $inset}] [expr {$oy0 + $offset}] [expr {$ox0 + $inset + $contact}] [expr {$oy1 - $offset}]
        rect $layer [expr {$ox1 - $inset - $contact}] [expr {$oy0 + $offset}] [expr {$ox1 - $inset}] [expr {$oy1 - $offset}]
    }
    port_label $net metal1 $ox0 $oy0 [expr {$ox0 + $width}] [expr {$oy0 + $width}]
    return [list $ox0 $oy0 $ox1 $oy1]
}

proc tilco::nwell_ring {x0 y0 x1 y1 net} {
    variable ring_nwell
    foreach key {clear outside inside tap_inside} {
        set $key [iu [dict get $ring_nwell $key]]
    }
    set dx0 [expr {$x0 - $clear}]
    set dy0 [expr {$y0 - $clear}]
    set dx1 [expr {$x1 + $clear}]
    set dy1 [expr {$y1 + $clear}]
    rect dnwell $dx0 $dy0 $dx1 $dy1

    # band over the deep n-well edge
    set band [list [expr {$dx0 - $outside}] [expr {$dy0 - $outside}] [expr {$dx1 + $outside}] [expr {$dy1 + $outside}]]
    lassign $band bx0 by0 bx1 by1
    set width [expr {$outside + $inside}]
    rect nwell $bx0 $by0 $bx1 [expr {$by0 + $width}]
    rect nwell $bx0 [expr {$by1 - $width}] $bx1 $by1
    rect nwell $bx0 $by0 [expr {$bx0 + $width}] $by1
    rect nwell [expr {$bx1 - $width}] $by0 $bx1 $by1

    set tap [rule ring_width]
    set ring [tap_ring n [expr {$dx0 + $tap_inside}] [expr {$dy0 + $tap_inside}] \
        [expr {$dx1 - $tap_inside}] [expr {$dy1 - $tap_inside}] $net]
    return $band
}

# the symbol's one pin is the ring's net
proc tilco::ring_nets {params} {
    return [expr {[dict get $params ring] eq "nwell" ? {b w} : {}}]
}

proc tilco::ring_symbol {params} {
    return {}
}
