# Varactor pair: cap_var_lvt fingers in rows, half p left of the axis and
# half n its mirror image. The gates of a half join on met1 bars between the
# rows and a met2 strap on its outer side (p, n); the well contacts join on
# the met1 sheets of the rows and one met2 strap on the axis (vtune). An
# n-well filling a deep n-well holds both halves, ringed by an n-tap, and a
# p-tap ring (b) surrounds it.

namespace eval tilco {
    # generator geometry of one finger: diffusion contact centre beyond the
    # gate edge, poly contact centre beyond the diffusion, and the n-well
    # beyond the contact centre in x and beyond the diffusion in y
    variable varactor_unit [dict create contact 0.34 poly_contact 0.275 well_x 0.325 well_y 0.455]

    # clearances in um
    variable varactor_wiring [dict create bar 0.3 strap 1.0 strap_gap 0.6 axis_gap 2.0 via 0.26]
}

proc tilco::varactor_defaults {} {
    return {w 2 l 0.18 fingers 16 rows 2 vg 0.3 c_ff {20 15 15} tolerance {35 10 10} ratio 1.2 span_ff 5 \
        axis x=0 ring nwell}
}

proc tilco::varactor_check {params} {
    set name varactor
    require $name $params {w l fingers rows vg c_ff tolerance ratio span_ff axis ring}
    set w [check_number $name $params w 1.0]
    set l [check_number $name $params l 0.18]
    if {$w > 20} {
        error "$name: parameter w is $w, above the 20 um that one row of fingers is allowed"
    }
    if {$l > 2} {
        error "$name: parameter l is $l, above the 2 um that the gate contacts at both ends serve"
    }
    foreach key {w l} {
        if {[iu [dict get $params $key]] % 2} {
            error "$name: parameter $key is [dict get $params $key] um, not a multiple of 10 nm, so a finger does not centre on the grid"
        }
    }
    set fingers [check_count $name $params fingers 1]
    set rows [check_count $name $params rows 1]
    if {$fingers % $rows} {
        error "$name: parameter fingers is $fingers, which does not fill $rows rows evenly"
    }
    set vg [dict get $params vg]
    if {![string is double -strict $vg] || $vg < 0 || $vg > 1.8} {
        error "$name: parameter vg must be a gate voltage from 0 to 1.8 V, not '$vg'"
    }
    foreach key {c_ff tolerance} {
        set values [dict get $params $key]
        if {[llength $values] != 3} {
            error "$name: parameter $key must list 3 values (vtune at 0, 0.9 and 1.8 V), not '$values'"
        }
        foreach value $values {
            if {![string is double -strict $value] || $value <= 0} {
                error "$name: parameter $key holds '$value', not a positive number"
            }
        }
    }
    foreach key {ratio span_ff} {
        set value [dict get $params $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "$name: parameter $key must be a positive number, not '$value'"
        }
    }
    check_choice $name $params ring {nwell}
    if {[check_axis $name $params] ne "x=0"} {
        error "$name: parameter axis is '[dict get $params axis]', but the pair is drawn about x=0"
    }
    dict set params columns [expr {$fingers / $rows}]
    return $params
}

# One finger from the PDK generator, drawn in a cell of its own, so that it
# can be placed as an instance and flattened. Its extent is checked so that a
# change of the generator cannot slip a finger off the pitch.
proc tilco::varactor_unit {w l} {
    variable varactor_unit
    set name tilco_varunit
    lassign [generator_cell $name {
        sky130::sky130_fd_pr__cap_var_lvt_draw [dict merge [sky130::sky130_fd_pr__cap_var_lvt_defaults] \
            [list w [um $w] l [um $l] nf 1 m 1 guard 0]]
    }] x0 y0 x1 y1
    set half_x [expr {$l / 2 + [iu [dict get $varactor_unit contact]] + [iu [dict get $varactor_unit well_x]]}]
    set half_y [expr {$w / 2 + [iu [dict get $varactor_unit well_y]]}]
    if {$x1 != $half_x || $y1 != $half_y || $x0 != -$half_x || $y0 != -$half_y} {
        error "varactor: the PDK generator drew a finger of w [um $w] l [um $l] as\
            [um $x0] [um $y0] [um $x1] [um $y1], not the expected well"
    }
    return $name
}

proc tilco::varactor_draw {params} {
    variable varactor_unit
    variable varactor_wiring
    variable ring_nwell
    foreach key [dict keys $varactor_wiring] {
        set $key [iu [dict get $varactor_wiring $key]]
    }
    set w [iu [dict get $params w]]
    set l [iu [dict get $params l]]
    set rows [dict get $params rows]
    set columns [dict get $params columns]
    set contact [iu [dict get $varactor_unit contact]]
    set poly_contact [iu [dict get $varactor_unit poly_contact]]

    # Neighbouring fingers share a diffusion contact column, and neighbouring
    # rows share a row of poly contacts.
    set pitch [expr {$l + 2 * $contact}]
    set row_pitch [expr {$w + 2 * $poly_contact}]
    set sheet_x [expr {$l / 2 + $contact + [iu 0.115]}]
    set sheet_y [expr {$w / 2 - [iu 0.06]}]

    # fingers, half p from the axis outwards, then mirrored
    set inner [expr {$axis_gap / 2 + $strap + $strap_gap + $sheet_x}]
    set unit_cell [varactor_unit $w $l]
    set instances {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$inner + $column * $pitch}]
            set y [expr {$row * $row_pitch}]
            foreach side {-1 1} {
                box values [expr {$side * $x}] $y [expr {$side * $x}] $y
                getcell $unit_cell child 0 0
                set instance varunit_[llength $instances]
                identify $instance
                lappend instances $instance
            }
        }
    }
    foreach instance $instances {
        flatten -doinplace $instance
    }
    cellname delete $unit_cell

    set outer [expr {$inner + ($columns - 1) * $pitch}]
    set bottom [expr {-$row_pitch / 2}]
    set top [expr {($rows - 1) * $row_pitch + $row_pitch / 2}]
    set gate_x [expr {$outer + $sheet_x + $strap_gap}]
    foreach side {-1 1} net {p n} {
        # gate bars on every row of poly contacts, out to the gate strap
        for {set index 0} {$index <= $rows} {incr index} {
            set yc [expr {$bottom + $index * $row_pitch}]
            set y0 [expr {$yc - $bar / 2}]
            set y1 [expr {$y0 + $bar}]
            mirrored_rect $side metal1 [expr {$inner - [iu 0.23]}] $y0 [expr {$gate_x + $strap}] $y1
            mirrored_rect $side via1 $gate_x [expr {$yc - $via / 2}] [expr {$gate_x + $strap}] [expr {$yc + $via / 2}]
        }
        mirrored_rect $side metal2 $gate_x [expr {$bottom - $bar / 2}] [expr {$gate_x + $strap}] [expr {$top + $bar / 2}]
        port_label $net metal2 {*}[mirrored_box $side [list $gate_x [expr {$top - $strap}] [expr {$gate_x + $strap}] $top]]

        # well sheets of the rows, in to the vtune strap
        for {set row 0} {$row < $rows} {incr row} {
            set yc [expr {$row * $row_pitch}]
            mirrored_rect $side metal1 [expr {$axis_gap / 2}] [expr {$yc - $sheet_y}] [expr {$inner - $sheet_x}] [expr {$yc + $sheet_y}]
            mirrored_rect $side via1 [expr {$axis_gap / 2}] [expr {$yc - $sheet_y}] [expr {$axis_gap / 2 + $strap}] [expr {$yc + $sheet_y}]
        }
    }

    # one n-well over both halves, filling the deep n-well of the ring
    set well_x [expr {$gate_x + $strap + [iu 0.5]}]
    set well_y [expr {$row_pitch / 2 + [iu 0.5]}]
    set box [list [expr {-$well_x}] [expr {-$well_y}] $well_x [expr {$top + $well_y - $row_pitch / 2}]]
    set band [ring_around nwell {*}$box vtune]
    set clear [iu [dict get $ring_nwell clear]]
    lassign $box x0 y0 x1 y1
    rect nwell [expr {$x0 - $clear}] [expr {$y0 - $clear}] [expr {$x1 + $clear}] [expr {$y1 + $clear}]

    # vtune strap on the axis, down and up to the n-tap ring
    set tap_y0 [expr {$y0 - $clear + [iu [dict get $ring_nwell tap_inside]]}]
    set tap_y1 [expr {$y1 + $clear - [iu [dict get $ring_nwell tap_inside]]}]
    set ring_width [rule ring_width]
    set half [expr {$axis_gap / 2 + $strap}]
    rect metal2 [expr {-$half}] [expr {$tap_y0 - $ring_width}] $half [expr {$tap_y1 + $ring_width}]
    foreach edge [list [expr {$tap_y0 - $ring_width}] $tap_y1] {
        rect via1 [expr {-$half}] [expr {$edge + ($ring_width - $via) / 2}] $half [expr {$edge + ($ring_width + $via) / 2}]
    }

    # substrate tap around the n-well band
    ring_around ptap {*}$band b
}

proc tilco::varactor_symbol {params} {
    set w [dict get $params w]
    set l [dict get $params l]
    return [list W [expr {$w * [dict get $params fingers]}] L $l]
}
