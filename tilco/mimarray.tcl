# Differential array of cap_mim_m3_1 units. Half p lies left of the axis and
# half n is its mirror image. Each half holds rows x columns positions for
# four groups of units in common centroid, and a ring of dummy units runs
# around both halves. Top plates join on a met4 mesh (top_p, top_n), and the
# bottom plates of each group reach a met3 bus below the array (bot_p0 to
# bot_p3, bot_n0 to bot_n3) through met2 tracks in a channel right of each
# column. Dummies have their plates shorted and tied to b.

namespace eval tilco {
    # generator geometry of one unit: met3 beyond the capm at the left, top
    # and bottom, and at the right where the bottom-plate contact sits; top
    # met4 inside the capm; end of the contact strip inside the met3
    variable mim_unit [dict create surround 0.2 contact 1.66 top_inset 0.195 strip_end 0.02]

    # array clearances in um; capm_metal3 is rule capm.11, the space from a
    # capm to met3 of another net
    variable mim_array [dict create row_gap 1.8 track 0.4 track_space 0.4 track_margin 0.4 \
        capm_metal3 1.34 stub 0.6 axis_gap 1.0 bar_near 0.3 bar 0.8 bar_far 1.5 bar_clear 0.25 spine 1.0 \
        bus 0.8 bus_space 0.6 bus_clear 1.5 label 0.4]
}

proc tilco::mimarray_defaults {} {
    return {unit 6 rows 4 columns 4 groups {1 2 4 8} unit_ff 75.645 tolerance 30 axis x=0 ring none}
}

proc tilco::mimarray_check {params} {
    set name mimarray
    require $name $params {unit rows columns groups unit_ff tolerance axis ring}
    # Below 4 um the fixed coupling between neighbouring groups, about
    # 0.2 fF, passes 1 % of a unit at the ff corner.
    set unit [check_number $name $params unit 4.0]
    if {$unit > 30} {
        error "$name: parameter unit is $unit, above the generator's largest unit of 30"
    }
    if {[iu $unit] % 2} {
        error "$name: parameter unit is $unit um, not a multiple of 10 nm, so a unit does not centre on the grid"
    }
    set rows [check_count $name $params rows 1]
    set columns [check_count $name $params columns 1]
    set groups [dict get $params groups]
    if {[llength $groups] != 4} {
        error "$name: parameter groups must list 4 unit counts, not '$groups'"
    }
    foreach count $groups {
        if {![string is integer -strict $count] || $count < 1} {
            error "$name: parameter groups holds '$count', not a positive whole number"
        }
    }
    set total [tcl::mathop::+ {*}$groups]
    if {$total > $rows * $columns} {
        error "$name: parameter groups needs $total units, more than the $rows x $columns positions of a half"
    }
    foreach key {unit_ff tolerance} {
        set value [dict get $params $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "$name: parameter $key must be a positive number, not '$value'"
        }
    }
    check_choice $name $params ring {none}
    if {[check_axis $name $params] ne "x=0"} {
        error "$name: parameter axis is '[dict get $params axis]', but the array is drawn about x=0"
    }
    dict set params placement [mimarray_place $rows $columns $groups]
    return $params
}

# Common-centroid placement of one half. Positions pair up through the centre
# of the half, nearest pairs first; the smallest group takes the innermost
# positions, and an odd group takes the centre or one half of a pair. Returns
# a dictionary from "row,column" to the group index or "spare".
proc tilco::mimarray_place {rows columns groups} {
    set middle_row [expr {($rows - 1) / 2.0}]
    set middle_column [expr {($columns - 1) / 2.0}]
    set positions {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set distance [expr {($row - $middle_row) ** 2 + ($column - $middle_column) ** 2}]
            lappend positions [list $distance $row $column]
        }
    }
    set positions [lsort -real -index 0 [lsort -integer -index 2 [lsort -integer -index 1 $positions]]]

    set pairs {}
    set single {}
    set taken {}
    foreach position $positions {
        lassign $position distance row column
        if {[dict exists $taken $row,$column]} continue
        set partner "[expr {$rows - 1 - $row}],[expr {$columns - 1 - $column}]"
        dict set taken $row,$column 1
        if {$partner eq "$row,$column"} {
            set single $partner
            continue
        }
        dict set taken $partner 1
        lappend pairs [list $row,$column $partner]
    }

    set order {}
    set index 0
    foreach count $groups {
        lappend order [list $count $index]
        incr index
    }
    set placement {}
    set halves {}
    foreach entry [lsort -integer -index 0 $order] {
        lassign $entry count group
        while {$count >= 2} {
            set pairs [lassign $pairs pair]
            foreach position $pair {
                dict set placement $position $group
            }
            incr count -2
        }
        if {$count == 1} {
            if {$single ne ""} {
                dict set placement $single $group
                set single ""
            } elseif {[llength $halves] > 0} {
                set halves [lassign $halves position]
                dict set placement $position $group
            } else {
                set pairs [lassign $pairs pair]
                dict set placement [lindex $pair 0] $group
                lappend halves [lindex $pair 1]
            }
        }
    }
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {![dict exists $placement $row,$column]} {
                dict set placement $row,$column spare
            }
        }
    }
    return $placement
}

proc tilco::mimarray_draw {params} {
    set body [mimarray_body $params 0]
    foreach {net shape} [dict get $body ports] {
        port_label $net {*}$shape
    }
}

# Draws the array with its bottom dummy row at y. Returns its extent, the
# shapes to label, the buses, the met2 track span of each channel, the row
# gap above the lower dummy row, and the x span of the dummy column of half p.
proc tilco::mimarray_body {params y} {
    variable mim_unit
    variable mim_array
    foreach key [dict keys $mim_array] {
        set $key [iu [dict get $mim_array $key]]
    }
    foreach key [dict keys $mim_unit] {
        set unit_$key [iu [dict get $mim_unit $key]]
    }
    set unit [iu [dict get $params unit]]
    set rows [dict get $params rows]
    set columns [dict get $params columns]
    set placement [dict get $params placement]
    set groups [llength [dict get $params groups]]

    # tracks of each column
    set widest 1
    for {set column 0} {$column < $columns} {incr column} {
        set found {}
        for {set row 0} {$row < $rows} {incr row} {
            set group [dict get $placement $row,$column]
            if {$group ne "spare" && $group ni $found} {
                lappend found $group
            }
        }
        set column_groups($column) [lsort -integer $found]
        set widest [expr {max($widest, [llength $found])}]
    }

    # unit and site geometry
    set plate_width [expr {$unit + $unit_surround + $unit_contact}]
    set plate_height [expr {$unit + 2 * $unit_surround}]
    set channel [expr {$track_margin + $widest * ($track + $track_space) - $track_space \
        + $capm_metal3 - $unit_surround + [iu 0.1]}]
    incr channel [expr {$channel % 2}]
    set site_width [expr {$plate_width + $channel}]
    set site_height [expr {$plate_height + $row_gap}]
    set left [expr {-$axis_gap / 2 - ($columns + 1) * $site_width}]

    set unit_cell [mim_unit $unit]
    set instances {}
    for {set column -1} {$column < $columns} {incr column} {
        set centre_x($column) [expr {$left + ($column + 1) * $site_width + $plate_width / 2}]
    }
    for {set row -1} {$row <= $rows} {incr row} {
        set centre_y($row) [expr {$y + ($row + 1) * $site_height + $plate_height / 2}]
    }
    incr centre_y($rows) [expr {$bar_near + $bar + $bar_far - $row_gap}]

    # units
    for {set row -1} {$row <= $rows} {incr row} {
        for {set column -1} {$column < $columns} {incr column} {
            foreach side {1 -1} orientation {{} h} {
                box values [expr {$side * $centre_x($column)}] $centre_y($row) \
                    [expr {$side * $centre_x($column)}] $centre_y($row)
                getcell $unit_cell {*}$orientation child 0 0
                set instance mimunit_[llength $instances]
                identify $instance
                lappend instances $instance
            }
        }
    }
    foreach instance $instances {
        flatten -doinplace $instance
    }
    cellname delete $unit_cell

    set half_plate [expr {$plate_width / 2}]
    set half_height [expr {$plate_height / 2}]
    set capm_left [expr {-$half_plate + $unit_surround}]
    set top_left [expr {$capm_left + $unit_top_inset}]
    set top_right [expr {$capm_left + $unit - $unit_top_inset}]

    # dummies and spares: plates shorted on met4
    set spare_short [list $top_right [expr {-$unit / 2 + $unit_top_inset}] [expr {$half_plate - $unit_strip_end}] \
        [expr {$unit / 2 - $unit_top_inset}]]
    for {set row -1} {$row <= $rows} {incr row} {
        for {set column -1} {$column < $columns} {incr column} {
            set dummy [expr {$row < 0 || $row == $rows || $column < 0}]
            if {!$dummy && [dict get $placement $row,$column] ne "spare"} continue
            lassign $spare_short sx0 sy0 sx1 sy1
            foreach side {1 -1} {
                mirrored_rect $side metal4 [expr {$centre_x($column) + $sx0}] [expr {$centre_y($row) + $sy0}] \
                    [expr {$centre_x($column) + $sx1}] [expr {$centre_y($row) + $sy1}]
            }
        }
    }

    # dummy ring on met3
    set full [expr {$centre_x(-1) - $half_plate}]
    foreach row [list -1 $rows] {
        rect metal3 $full [expr {$centre_y($row) - $half_height}] [expr {-$full}] [expr {$centre_y($row) + $half_height}]
    }
    foreach side {1 -1} {
        mirrored_rect $side metal3 $full [expr {$centre_y(-1) - $half_height}] [expr {$centre_x(-1) + $half_plate}] \
            [expr {$centre_y($rows) + $half_height}]
    }

    # Top mesh: a spine down every active column and one bar above the
    # active rows, next to the dummy row. Met4 of the top plate that runs
    # beside an active plate or over a track adds to the capacitance of that
    # group alone, so the bar keeps 1.5 um from the active rows, the tracks,
    # which run down, never pass under it, and every spine runs on past the
    # lowest active plate so that each unit sees two edge crossings.
    set inner [expr {-$axis_gap / 2 - $bar_clear}]
    set bar_top [expr {$centre_y($rows) - $half_height - $bar_near}]
    set bar_bottom [expr {$bar_top - $bar}]
    foreach side {1 -1} {
        mirrored_rect $side metal4 [expr {$centre_x(0) + $top_left}] $bar_bottom $inner $bar_top
    }
    set half_spine [expr {$spine / 2}]
    set spine_middle [expr {($top_left + $top_right) / 2}]
    set spine_bottom [expr {$centre_y(0) - $half_height - $row_gap / 2}]
    for {set column 0} {$column < $columns} {incr column} {
        foreach side {1 -1} {
            mirrored_rect $side metal4 [expr {$centre_x($column) + $spine_middle - $half_spine}] $spine_bottom \
                [expr {$centre_x($column) + $spine_middle + $half_spine}] $bar_top
        }
    }
    set gap [list [expr {$centre_y(-1) + $half_height + $bar_near}] [expr {$centre_y(0) - $half_height - $bar_near}]]

    # buses below the array, group 0 on top
    set array_bottom [expr {$centre_y(-1) - $half_height}]
    set buses {}
    for {set group 0} {$group < $groups} {incr group} {
        set top [expr {$array_bottom - $bus_clear - $group * ($bus + $bus_space)}]
        set bus_y($group) [list [expr {$top - $bus}] $top]
        set bus_left($group) {}
    }

    # tracks and stubs
    set channels {}
    for {set column 0} {$column < $columns} {incr column} {
        set channel_left [expr {$centre_x($column) + $half_plate}]
        set index 0
        foreach group $column_groups($column) {
            set tx0 [expr {$channel_left + $track_margin + $index * ($track + $track_space)}]
            set tx1 [expr {$tx0 + $track}]
            set highest {}
            for {set row 0} {$row < $rows} {incr row} {
                if {[dict get $placement $row,$column] ne $group} continue
                set sy0 [expr {$centre_y($row) - $stub / 2}]
                set sy1 [expr {$sy0 + $stub}]
                foreach side {1 -1} {
                    mirrored_rect $side metal3 [expr {$channel_left - [iu 0.1]}] $sy0 $tx1 $sy1
                    mirrored_rect $side via2 $tx0 $sy0 $tx1 $sy1
                }
                set highest $sy1
            }
            lassign $bus_y($group) by0 by1
            foreach side {1 -1} {
                mirrored_rect $side metal2 $tx0 $by0 $tx1 $highest
                mirrored_rect $side via2 $tx0 $by0 $tx1 $by1
            }
            lappend bus_left($group) $tx0
            incr index
        }
        if {$index > 0} {
            lappend channels [list [expr {$channel_left + $track_margin}] [expr {$channel_left + $track_margin \
                + $index * ($track + $track_space) - $track_space}]]
        }
    }
    set ports {}
    for {set group 0} {$group < $groups} {incr group} {
        lassign $bus_y($group) by0 by1
        set bx0 [tcl::mathfunc::min {*}$bus_left($group)]
        foreach side {1 -1} half {p n} {
            mirrored_rect $side metal3 $bx0 $by0 $inner $by1
            dict set buses bot_$half$group [mirrored_box $side [list $bx0 $by0 $inner $by1]]
            lappend ports bot_$half$group [list metal3 {*}[mirrored_box $side \
                [list [expr {$inner - $label}] $by0 $inner $by1]]]
        }
    }

    foreach side {1 -1} half {p n} {
        lappend ports top_$half [list metal4 {*}[mirrored_box $side [list [expr {$inner - $label}] $bar_bottom $inner $bar_top]]]
    }
    lappend ports b [list metal3 [expr {-$label / 2}] [expr {$centre_y(-1) - $label / 2}] [expr {$label / 2}] \
        [expr {$centre_y(-1) + $label / 2}]]

    set extent [list $full [lindex $bus_y([expr {$groups - 1}]) 0] [expr {-$full}] \
        [expr {$centre_y($rows) + $half_height}]]
    return [dict create extent $extent ports $ports buses $buses channels $channels gap $gap \
        dummy [list $full [expr {$centre_x(-1) + $half_plate}]] inner $inner]
}

# A cell holding one unit from the PDK's generator, drawn about its origin.
# The generator always draws at the origin, so each unit is placed as an
# instance of this cell and flattened.
proc tilco::mim_unit {unit} {
    variable mim_unit
    set name tilco_mimunit_$unit
    set size [um $unit]
    lassign [generator_cell $name {
        sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
            [list w $size l $size nx 1 ny 1]]
    }] x0 y0 x1 y1
    set width [expr {$unit + [iu [dict get $mim_unit surround]] + [iu [dict get $mim_unit contact]]}]
    set height [expr {$unit + 2 * [iu [dict get $mim_unit surround]]}]
    if {$x1 - $x0 != $width || $y1 - $y0 != $height || $x0 + $x1 != 0 || $y0 + $y1 != 0} {
        error "mimarray: the PDK generator drew a $size um unit as [um $x0] [um $y0] [um $x1] [um $y1], not the expected plate"
    }
    return $name
}

# a rectangle drawn as is (side 1) or mirrored about x = 0 (side -1)
proc tilco::mirrored_rect {side layer x0 y0 x1 y1} {
    rect $layer {*}[mirrored_box $side [list $x0 $y0 $x1 $y1]]
}

proc tilco::mirrored_box {side box} {
    lassign $box x0 y0 x1 y1
    if {$side < 0} {
        return [list [expr {-$x1}] $y0 [expr {-$x0}] $y1]
    }
    return $box
}

proc tilco::mimarray_symbol {params} {
    set unit [dict get $params unit]
    set values [list W $unit L $unit]
    foreach count [dict get $params groups] index {0 1 2 3} {
        lappend values M$index $count
    }
    return $values
}
