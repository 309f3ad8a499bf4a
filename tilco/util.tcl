namespace eval tilco {
    # magic internal unit, the 5 nm manufacturing grid
    variable unit 0.005

    # sky130 rules used by the drawing helpers, in um
    variable rule [dict create \
        licon 0.17 licon_poly 0.06 diff_licon 0.06 poly_endcap 0.13 \
        poly_space 0.21 strap_gap 0.20 strap_height 0.33 \
        li_licon 0.08 bar_height 0.40 bar_space 0.20 bar_gap 0.30 \
        met1_column 0.26 track_margin 0.03 track_space 0.20 track_min 0.30 \
        via2_inset 0.045 strap_space 0.30 row_space 0.60 strap_clear 0.60 \
        ring_width 0.60 ring_clear 1.00]

    # cut border, size and space of the kit's via layers in the GDS output,
    # in internal units
    variable via_cuts [dict create mcon {0 34 38} via1 {11 30 34} via2 {8 40 40} via3 {12 40 40} via4 {38 160 160}]
}

# grid and units

proc tilco::iu {um {what value}} {
    variable unit
    set units [expr {$um / $unit}]
    set rounded [expr {round($units)}]
    if {abs($units - $rounded) > 1e-6} {
        error "$what $um um is off the 5 nm grid"
    }
    return $rounded
}

proc tilco::um {units} {
    variable unit
    return [expr {$units * $unit}]
}

proc tilco::rule {name} {
    variable rule
    return [iu [dict get $rule $name] "rule $name"]
}

# parameter sets

proc tilco::root {} {
    variable home
    return [file dirname $home]
}

proc tilco::sets {primitive} {
    set path [file join [root] params $primitive.tcl]
    if {![file exists $path]} {
        error "$primitive: no parameter file $path"
    }
    set sets [namespace eval ::tilco::paramfile [list source $path]]
    namespace delete ::tilco::paramfile
    if {[catch {dict size $sets}]} {
        error "$primitive: $path must return a dictionary of named sets"
    }
    return $sets
}

proc tilco::resolve {primitive set} {
    set sets [sets $primitive]
    if {![dict exists $sets $set]} {
        error "$primitive: no parameter set named $set"
    }
    set params [dict merge [${primitive}_defaults] [dict get $sets $set]]
    set params [${primitive}_check $params]
    dict set params primitive $primitive
    dict set params set $set
    dict set params cell tilco_${primitive}_$set
    return $params
}

proc tilco::cells {} {
    variable primitives
    set found {}
    foreach primitive $primitives {
        foreach set [dict keys [sets $primitive]] {
            lappend found [resolve $primitive $set]
        }
    }
    return $found
}

# checks used by every primitive

proc tilco::require {primitive params keys} {
    foreach key $keys {
        if {![dict exists $params $key]} {
            error "$primitive: parameter $key is missing"
        }
    }
    foreach key [dict keys $params] {
        if {$key ni $keys} {
            error "$primitive: parameter $key is not known"
        }
    }
}

proc tilco::check_number {primitive params key {minimum {}}} {
    set value [dict get $params $key]
    if {![string is double -strict $value]} {
        error "$primitive: parameter $key must be a number, not '$value'"
    }
    if {$value <= 0} {
        error "$primitive: parameter $key must be positive, not $value"
    }
    if {$minimum ne {} && $value < $minimum - 1e-9} {
        error "$primitive: parameter $key is $value, below the minimum of $minimum"
    }
    if {[catch {iu $value}]} {
        error "$primitive: parameter $key is $value um, off the 5 nm grid"
    }
    return $value
}

proc tilco::check_count {primitive params key {minimum 1} {multiple 1}} {
    set value [dict get $params $key]
    if {![string is integer -strict $value]} {
        error "$primitive: parameter $key must be a whole number, not '$value'"
    }
    if {$value < $minimum} {
        error "$primitive: parameter $key is $value, below the minimum of $minimum"
    }
    if {$value % $multiple != 0} {
        error "$primitive: parameter $key is $value, not a multiple of $multiple"
    }
    return $value
}

proc tilco::check_choice {primitive params key choices} {
    set value [dict get $params $key]
    if {$value ni $choices} {
        error "$primitive: parameter $key is '$value', not one of [join $choices {, }]"
    }
    return $value
}

proc tilco::check_axis {primitive params} {
    set axis [dict get $params axis]
    if {$axis ne "none" && ![regexp {^[xy]=-?[0-9.]+$} $axis]} {
        error "$primitive: parameter axis is '$axis', not none, x=VALUE or y=VALUE"
    }
    return $axis
}

# finger width from a total width and a finger count, on the grid and wide
# enough for the met2 tracks of the row
proc tilco::finger_width {primitive total fingers tracks} {
    variable rule
    set width [expr {double($total) / $fingers}]
    if {[catch {iu $width}]} {
        error "$primitive: width $total um over $fingers fingers gives $width um, off the 5 nm grid"
    }
    set least [expr {$tracks * [dict get $rule track_min] + ($tracks - 1) * [dict get $rule track_space] \
        + 2 * [dict get $rule track_margin]}]
    if {$width < $least - 1e-9} {
        error "$primitive: parameter w gives fingers of $width um, below the [format %.2f $least] um that $tracks met2 tracks need"
    }
    return $width
}

# drawing

proc tilco::rect {layer x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "empty $layer rectangle $x0 $y0 $x1 $y1"
    }
    box values $x0 $y0 $x1 $y1
    paint $layer
}

# Draws a device with a kit generator command in a scratch cell of its own,
# from where it is placed or dumped, and returns to the edit cell. The
# generators draw at the origin whatever the box. Returns the extent of the
# device in internal units.
proc tilco::generator_cell {name command} {
    set here [cellname list self]
    if {[cellname list exists $name] ne "0" && [cellname list exists $name] ne ""} {
        cellname delete $name
    }
    load $name -silent
    box values 0 0 0 0
    uplevel 1 $command
    select top cell
    set extent [box values]
    load $here -silent
    return $extent
}

proc tilco::new_cell {name} {
    drc off
    snap internal
    if {[cellname list exists $name] ne "0" && [cellname list exists $name] ne ""} {
        cellname delete $name
    }
    load $name -silent
    select top cell
    erase *
    return $name
}

# One diffusion strip of nfet fingers. cols holds the net of each source or
# drain column (fingers + 1), gates the net of each finger. x0 and ybot are
# the left and bottom diffusion edges in internal units. Returns a dictionary
# of the columns, the gate groups and the extent of the drawing.
proc tilco::strip {x0 ybot width length cols gates} {
    set nf [llength $gates]
    if {[llength $cols] != $nf + 1} {
        error "strip: [llength $cols] columns for $nf fingers"
    }
    set contact [rule licon]
    set pitch [expr {$length + $contact + 2 * [rule licon_poly]}]
    set end [rule diff_licon]
    set ytop [expr {$ybot + $width}]
    set x1 [expr {$x0 + 2 * $end + $contact + $nf * $pitch}]
    rect ndiff $x0 $ybot $x1 $ytop

    # columns
    set columns {}
    set cy0 [expr {$ybot + $end}]
    set cy1 [expr {$ytop - $end}]
    set m1half [expr {[rule met1_column] / 2}]
    for {set i 0} {$i <= $nf} {incr i} {
        set cx0 [expr {$x0 + $end + $i * $pitch}]
        set cx1 [expr {$cx0 + $contact}]
        set xc [expr {($cx0 + $cx1) / 2}]
        rect ndc $cx0 $cy0 $cx1 $cy1
        rect locali $cx0 [expr {$cy0 - [rule li_licon]}] $cx1 [expr {$cy1 + [rule li_licon]}]
        rect mcon $cx0 $cy0 $cx1 $cy1
        rect metal1 [expr {$xc - $m1half}] $ybot [expr {$xc + $m1half}] $ytop
        lappend columns [list [lindex $cols $i] $xc]
    }

    # fingers and gate straps
    set sy0 [expr {$ytop + [rule strap_gap]}]
    set sy1 [expr {$sy0 + [rule strap_height]}]
    set py0 [expr {$ybot - [rule poly_endcap]}]
    set groups {}
    set first 0
    for {set i 0} {$i < $nf} {incr i} {
        set gx0 [expr {$x0 + $end + $contact + [rule licon_poly] + $i * $pitch}]
        rect poly $gx0 $py0 [expr {$gx0 + $length}] $sy0
        if {$i == $nf - 1 || [lindex $gates $i+1] ne [lindex $gates $i]} {
            if {$i == $first} {
                error "strip: finger $i forms a gate group of one finger"
            }
            set lx [expr {$x0 + $end + $contact + [rule licon_poly] + $first * $pitch}]
            set rx [expr {$gx0 + $length}]
            rect poly $lx $sy0 $rx $sy1
            set pcy0 [expr {($sy0 + $sy1 - $contact) / 2}]
            set pcs {}
            for {set c [expr {$first + 1}]} {$c <= $i} {incr c} {
                set xc [lindex $columns $c 1]
                set half [expr {$contact / 2}]
                rect pc [expr {$xc - $half}] $pcy0 [expr {$xc - $half + $contact}] [expr {$pcy0 + $contact}]
                lappend pcs $xc
            }
            rect locali [expr {[lindex $pcs 0] - $contact / 2 - [rule li_licon]}] $pcy0 \
                [expr {[lindex $pcs end] - $contact / 2 + $contact + [rule li_licon]}] [expr {$pcy0 + $contact}]
            lappend groups [list [lindex $gates $i] [expr {($lx + $rx) / 2}] [expr {$pcy0 + $contact}]]
            set first [expr {$i + 1}]
        }
    }
    return [dict create columns $columns groups $groups x0 $x0 x1 $x1 ybot $ybot ytop $ytop \
        bottom $py0 top $sy1]
}

# distance between rows of fingers of the given width with the given number
# of gate bars
proc tilco::row_pitch {width bars} {
    set above [expr {[rule strap_gap] + [rule strap_height] + [rule bar_gap] \
        + $bars * ([rule bar_height] + [rule bar_space])}]
    return [expr {[rule poly_endcap] + $width + $above + [rule row_space]}]
}

# Buses and gate bars of one row of strips. tracks lists, bottom to top, the
# nets that share each met2 track inside the diffusion; bars lists, bottom to
# top, the gate nets of the met1 bars above the straps. Returns the row's
# connection points for the straps.
proc tilco::row_wiring {strips tracks bars} {
    set ybot [dict get [lindex $strips 0] ybot]
    set ytop [dict get [lindex $strips 0] ytop]
    set ntracks [llength $tracks]
    set span [expr {$ytop - $ybot - 2 * [rule track_margin] - ($ntracks - 1) * [rule track_space]}]
    set height [expr {$span / $ntracks}]
    if {$height < [rule track_min]} {
        error "row: finger width [um [expr {$ytop - $ybot}]] um holds no $ntracks met2 tracks"
    }
    set points {}
    set index 0
    foreach nets $tracks {
        set ty0 [expr {$ybot + [rule track_margin] + $index * ($height + [rule track_space])}]
        set ty1 [expr {$ty0 + $height}]
        foreach net $nets {
            set xs {}
            foreach strip $strips {
                foreach column [dict get $strip columns] {
                    lassign $column name xc
                    if {$name eq $net} {
                        lappend xs $xc
                        set half [expr {[rule met1_column] / 2}]
                        rect via1 [expr {$xc - $half}] $ty0 [expr {$xc + $half}] $ty1
                    }
                }
            }
            if {$xs ne {}} {
                set half [expr {[rule met1_column] / 2}]
                rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - $half}] $ty0 [expr {[tcl::mathfunc::max {*}$xs] + $half}] $ty1
                lappend points [list $net metal2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $ty0 $ty1]
            }
        }
        incr index
    }

    set top [dict get [lindex $strips 0] top]
    foreach strip $strips {
        set top [expr {max($top, [dict get $strip top])}]
    }
    set index 0
    foreach net $bars {
        set by0 [expr {$top + [rule bar_gap] + $index * ([rule bar_height] + [rule bar_space])}]
        set by1 [expr {$by0 + [rule bar_height]}]
        set xs {}
        foreach strip $strips {
            foreach group [dict get $strip groups] {
                lassign $group name xc sy
                if {$name ne $net} continue
                set half [expr {[rule licon] / 2}]
                set my0 [expr {($by0 + $by1 - [rule licon]) / 2}]
                rect locali [expr {$xc - $half}] [expr {$sy - [rule licon]}] [expr {$xc - $half + [rule licon]}] [expr {$my0 + [rule licon]}]
                rect mcon [expr {$xc - $half}] $my0 [expr {$xc - $half + [rule licon]}] [expr {$my0 + [rule licon]}]
                lappend xs $xc
            }
        }
        if {$xs eq {}} {
            error "row: gate bar $net has no gate group"
        }
        set reach [expr {[rule licon] / 2 + [iu 0.035]}]
        set bx0 [expr {[tcl::mathfunc::min {*}$xs] - $reach}]
        set bx1 [expr {[tcl::mathfunc::max {*}$xs] + $reach}]
        rect metal1 $bx0 $by0 $bx1 $by1
        lappend points [list $net metal1 $bx0 $bx1 $by0 $by1]
        incr index
    }
    return $points
}

# Vertical met3 straps at both sides of the rows, one for each net on a side.
# order gives the nets from the inside out. Every bus and bar is carried out to
# its strap. Returns the straps as {net x0 x1 y0 y1}.
proc tilco::straps {points order width left right} {
    set ylow {}
    set yhigh {}
    foreach point $points {
        lassign $point net layer xa xb ya yb
        lappend ylow $ya
        lappend yhigh $yb
    }
    set y0 [tcl::mathfunc::min {*}$ylow]
    set y1 [tcl::mathfunc::max {*}$yhigh]

    set straps {}
    foreach side {left right} {
        set nets {}
        foreach net $order {
            foreach point $points {
                lassign $point name layer xa xb
                if {$name ne $net} continue
                if {($side eq "left" && $xa < 0) || ($side eq "right" && $xb > 0)} {
                    if {$net ni $nets} {
                        lappend nets $net
                    }
                }
            }
        }
        set index 0
        foreach net $nets {
            set offset [expr {[rule strap_clear] + $index * ($width + [rule strap_space])}]
            if {$side eq "left"} {
                set sx1 [expr {$left - $offset}]
                set sx0 [expr {$sx1 - $width}]
            } else {
                set sx0 [expr {$right + $offset}]
                set sx1 [expr {$sx0 + $width}]
            }
            rect metal3 $sx0 $y0 $sx1 $y1
            lappend straps [list $net $sx0 $sx1 $y0 $y1]
            foreach point $points {
                lassign $point name layer xa xb ya yb
                if {$name ne $net} continue
                if {$side eq "left" && $xa > 0} continue
                if {$side eq "right" && $xb < 0} continue
                set vx0 [expr {$sx0 + [rule via2_inset]}]
                set vx1 [expr {$sx1 - [rule via2_inset]}]
                if {$side eq "left"} {
                    rect $layer $sx0 $ya $xa $yb
                } else {
                    rect $layer $xb $ya $sx1 $yb
                }
                if {$layer eq "metal1"} {
                    set cy [expr {($ya + $yb) / 2}]
                    set half [expr {[iu 0.26] / 2}]
                    rect metal2 $sx0 $ya $sx1 $yb
                    rect via1 $sx0 [expr {$cy - $half}] $sx1 [expr {$cy + $half}]
                }
                rect via2 $vx0 [expr {$ya + [iu 0.025]}] $vx1 [expr {$yb - [iu 0.025]}]
            }
            incr index
        }
    }
    return $straps
}

# Paints a via area whose cut array Magic centres exactly, so that a mirrored
# area gives mirrored cuts: where the room left beside the cuts is an odd
# number of grid steps, the edge nearer the axis x=0 moves in by one step.
# Cut border, size and space are those of the kit's GDS output. An area too
# small for one cut is left out.
proc tilco::via_area {layer x0 y0 x1 y1} {
    variable via_cuts
    lassign [dict get $via_cuts $layer] border size space
    set counts {}
    foreach axis {x y} low [list $x0 $y0] high [list $x1 $y1] {
        set room [expr {$high - $low - 2 * $border + $space}]
        set cuts [expr {$room / ($size + $space)}]
        if {$cuts < 1} {
            return 0
        }
        lappend counts $cuts
        if {($room - $cuts * ($size + $space)) % 2} {
            if {$axis eq "y" || abs($high) < abs($low)} {
                incr high -1
            } else {
                incr low
            }
        }
        set $axis [list $low $high]
    }
    rect $layer [lindex $x 0] [lindex $y 0] [lindex $x 1] [lindex $y 1]
    return [expr {[lindex $counts 0] * [lindex $counts 1]}]
}

proc tilco::port_label {net layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    label $net c $layer
    port make
}

# the bounding box of every painted shape, in internal units
proc tilco::extent {} {
    select top cell
    return [box values]
}

# Assembles rows into a cell: rows is a list of {strips tracks bars}, with the
# strips already drawn; straps are labelled with their nets on the left, or
# the right for a net found only there.
proc tilco::finish {rows order width ring} {
    set points {}
    foreach row $rows {
        lassign $row strips tracks bars
        lappend points {*}[row_wiring $strips $tracks $bars]
    }
    set left 0
    set right 0
    foreach row $rows {
        foreach strip [lindex $row 0] {
            set left [expr {min($left, [dict get $strip x0])}]
            set right [expr {max($right, [dict get $strip x1])}]
        }
    }
    set straps [straps $points $order $width $left $right]
    set labelled {}
    foreach strap $straps {
        lassign $strap net sx0 sx1 sy0 sy1
        if {$net in $labelled} continue
        lappend labelled $net
        port_label $net metal3 $sx0 [expr {$sy1 - $width}] $sx1 $sy1
    }
    lassign [extent] x0 y0 x1 y1
    return [ring_around $ring $x0 $y0 $x1 $y1 b]
}

# vertical p-tap on the axis, from one side of the ring to the other, for
# cells too wide for the ring alone to keep every diffusion within 15 um of
# a tap (rule LU.2); li only, so it passes under the met1 bars
proc tilco::axis_tap {ring} {
    lassign $ring x0 y0 x1 y1
    set half [expr {[rule ring_width] / 2}]
    set contact [rule licon]
    rect psd [expr {-$half}] $y0 $half $y1
    rect locali [expr {-$half}] $y0 $half $y1
    set inset [expr {[rule ring_width] + $contact}]
    rect psc [expr {-$contact / 2}] [expr {$y0 + $inset}] [expr {$contact / 2}] [expr {$y1 - $inset}]
}

# Builds the cell of a resolved parameter set and writes its views.
proc tilco::build {params folder} {
    set cell [dict get $params cell]
    new_cell $cell
    [dict get $params primitive]_draw $params
    select top cell
    file mkdir [file join $folder gds] [file join $folder mag] [file join $folder lef]
    gds write [file join $folder gds $cell.gds]
    set options {}
    if {[info commands ::tilco::[dict get $params primitive]_lef] ne ""} {
        set options [[dict get $params primitive]_lef $params]
    }
    lef write [file join $folder lef $cell.lef] {*}$options
    set here [pwd]
    cd [file join $folder mag]
    save $cell
    cd $here
    return $cell
}
