# Differential array of cap_mim_m3_1 units. Half p lies left of the axis and
# half n is its mirror image. Each half holds rows x columns positions for
# four groups of units in common centroid, and a ring of dummy units runs
# around both halves. Top plates join on a met4 mesh (top_p, top_n), and the
# bottom plates of each group reach a met3 bus below the array (bot_p0 to
# bot_p3, bot_n0 to bot_n3) through met2 tracks in a channel right of each
# column. A group of fewer than four units keeps a narrow track, whose small
# capacitance keeps its bit in step with the others, and the wide tracks carry
# met1 beneath. Dummies have their plates shorted and tied to b. A met5 stripe
# over each active column, joined by a met5 bar above the active rows, feeds
# the spine beneath through via4 in every row gap.

namespace eval tilco {
    # generator geometry of one unit: met3 beyond the capm at the left, top
    # and bottom, and at the right where the bottom-plate contact sits; top
    # met4 inside the capm; end of the contact strip inside the met3
    variable mim_unit [dict create surround 0.2 contact 1.66 top_inset 0.195 strip_end 0.02]

    # array clearances in um; capm_metal3 is rule capm.11, the space from a
    # capm to met3 of another net
    variable mim_array [dict create row_gap 1.8 track_space 0.4 track_margin 0.4 \
        capm_metal3 1.34 stub 1.2 axis_gap 1.0 bar_near 0.3 bar 0.8 bar_far 1.5 bar_clear 0.25 spine 1.6 \
        bus 0.8 bus_unit 0.4 bus_space 0.6 bus_clear 1.5 label 0.4 met5_clear 0.1 bar5 2.6 via1_clear 0.1 \
        narrow 0.4]
}

proc tilco::mimarray_defaults {} {
    return {unit 6 rows 4 columns 4 groups {1 2 4 8} unit_ff 75.645 tolerance 30 track 0.8 axis x=0 ring none}
}

proc tilco::mimarray_check {params} {
    set name mimarray
    require $name $params {unit rows columns groups unit_ff tolerance track axis ring}
    # Below 4 um the fixed coupling between neighbouring groups, about
    # 0.2 fF, passes 1 % of a unit at the ff corner.
    set unit [check_number $name $params unit 4.0]
    if {$unit > 30} {
        error "$name: parameter unit is $unit, above the generator's largest unit of 30"
    }
    if {[iu $unit] % 2} {
        error "$name: parameter unit is $unit um, not a multiple of 10 nm, so a unit does not centre on the grid"
    }
    check_number $name $params track 0.4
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
# shapes to label, the buses, each track of half p with its group and x span,
# the row gap above the lower dummy row, and the x span of the dummy column of
# half p. With trim set, each bus ends at its outermost tracks and not at the
# axis.
proc tilco::mimarray_body {params y {trim 0}} {
    variable mim_unit
    variable mim_array
    foreach key [dict keys $mim_array] {
        set $key [iu [dict get $mim_array $key]]
    }
    foreach key [dict keys $mim_unit] {
        set unit_$key [iu [dict get $mim_unit $key]]
    }
    set unit [iu [dict get $params unit]]
    set track [iu [dict get $params track]]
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

    # Met5 feed: a bar that fills the gap above the active rows and a stripe
    # over every spine, which meets it through via4 in the row gaps, since
    # via4 over the unit's own met4 would take the place of its mimcc. The
    # stripes are no wider than the spines, to add little top plate
    # capacitance.
    set top5 [expr {$bar_top + $bar_near}]
    set bottom5 [expr {$top5 - $bar5}]
    set inner5 [expr {$inner - $met5_clear}]
    foreach side {1 -1} {
        mirrored_rect $side metal5 [expr {$centre_x(0) + $top_left}] $bottom5 $inner5 $top5
    }
    for {set column 0} {$column < $columns} {incr column} {
        foreach side {1 -1} {
            mirrored_rect $side metal5 [expr {$centre_x($column) + $spine_middle - $half_spine}] $spine_bottom \
                [expr {$centre_x($column) + $spine_middle + $half_spine}] $top5
        }
        for {set row 0} {$row < $rows} {incr row} {
            set gap_bottom [expr {$centre_y($row) + $half_height}]
            set gap_top [expr {$row + 1 < $rows ? $centre_y([expr {$row + 1}]) - $half_height : $bar_top}]
            foreach side {1 -1} {
                mirrored_via $side via4 [expr {$centre_x($column) + $spine_middle - $half_spine}] $gap_bottom \
                    [expr {$centre_x($column) + $spine_middle + $half_spine}] $gap_top
            }
        }
    }

    # Buses below the array, each as tall as its units need. The largest
    # group is on top, so that its tracks are the shortest and the single
    # unit of bit 0 meets its switch without crossing the other buses.
    set array_bottom [expr {$centre_y(-1) - $half_height}]
    set buses {}
    set top [expr {$array_bottom - $bus_clear}]
    for {set group [expr {$groups - 1}]} {$group >= 0} {incr group -1} {
        set height [expr {max($bus, [lindex [dict get $params groups] $group] * $bus_unit)}]
        set bus_y($group) [list [expr {$top - $height}] $top]
        set bus_left($group) {}
        set top [expr {$top - $height - $bus_space}]
    }

    # tracks and stubs
    set tracks {}
    for {set column 0} {$column < $columns} {incr column} {
        set channel_left [expr {$centre_x($column) + $half_plate}]
        set index 0
        foreach group $column_groups($column) {
            set tx0 [expr {$channel_left + $track_margin + $index * ($track + $track_space)}]
            set wide [expr {[lindex [dict get $params groups] $group] >= 4 && $track > $narrow}]
            set tx1 [expr {$tx0 + ($wide ? $track : $narrow)}]
            set highest {}
            lassign $bus_y($group) by0 by1
            set landings [list $by1]
            for {set row 0} {$row < $rows} {incr row} {
                if {[dict get $placement $row,$column] ne $group} continue
                set sy0 [expr {$centre_y($row) - $stub / 2}]
                set sy1 [expr {$sy0 + $stub}]
                foreach side {1 -1} {
                    mirrored_rect $side metal3 [expr {$channel_left - [iu 0.1]}] $sy0 $tx1 $sy1
                    mirrored_via $side via2 $tx0 $sy0 $tx1 $sy1
                }
                lappend landings $sy0 $sy1
                set highest $sy1
            }
            foreach side {1 -1} {
                mirrored_rect $side metal2 $tx0 $by0 $tx1 $highest
                mirrored_via $side via2 $tx0 $by0 $tx1 $by1
            }

            # met1 under a wide track, joined by via1 between the via2
            # landings, which hold the met2 plane there
            if {$wide} {
                foreach side {1 -1} {
                    mirrored_rect $side metal1 $tx0 $by0 $tx1 $highest
                }
                foreach {low high} [lrange $landings 0 end-1] {
                    if {$high - $low < 2 * $via1_clear + [iu 0.5]} continue
                    foreach side {1 -1} {
                        mirrored_via $side via1 $tx0 [expr {$low + $via1_clear}] $tx1 [expr {$high - $via1_clear}]
                    }
                }
            }
            lappend bus_left($group) $tx0
            lappend tracks [list $group $tx0 $tx1]
            incr index
        }
    }
    set ports {}
    for {set group 0} {$group < $groups} {incr group} {
        lassign $bus_y($group) by0 by1
        set bx0 [tcl::mathfunc::min {*}$bus_left($group)]
        set bx1 [expr {$trim ? [tcl::mathfunc::max {*}$bus_left($group)] + $track : $inner}]
        foreach side {1 -1} half {p n} {
            mirrored_rect $side metal3 $bx0 $by0 $bx1 $by1
            dict set buses bot_$half$group [mirrored_box $side [list $bx0 $by0 $bx1 $by1]]
            lappend ports bot_$half$group [list metal3 {*}[mirrored_box $side \
                [list [expr {$bx1 - $label}] $by0 $bx1 $by1]]]
        }
    }

    # Signoff drives a port at the centre of its label, the middle of the bar.
    foreach side {1 -1} half {p n} {
        lappend ports top_$half [list metal5 {*}[mirrored_box $side [list [expr {$centre_x(0) + $top_left}] $bottom5 $inner5 $top5]]]
    }
    lappend ports b [list metal3 [expr {-$label / 2}] [expr {$centre_y(-1) - $label / 2}] [expr {$label / 2}] \
        [expr {$centre_y(-1) + $label / 2}]]

    set extent [list $full [lindex $bus_y(0) 0] [expr {-$full}] \
        [expr {$centre_y($rows) + $half_height}]]
    return [dict create extent $extent ports $ports buses $buses tracks $tracks gap $gap \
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

# a via area, mirrored as mirrored_rect does, whose cuts mirror exactly
proc tilco::mirrored_via {side layer x0 y0 x1 y1} {
    via_area $layer {*}[mirrored_box $side [list $x0 $y0 $x1 $y1]]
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
