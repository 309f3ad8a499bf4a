# Differential square spiral in met5 under the rm5 marker, centred on the
# origin and mirrored about x=0. The A winding runs inward from the port pads
# a_p and a_n at the bottom of its outer turn. Adjacent turns swap sides at a
# crossover in the gap at the axis, at the top after an even turn and at the
# bottom after an odd one. Both paths enter and leave a crossover through
# bare pads. One path crosses on met5 and the other passes under it on met4
# under rm4, with via4 arrays in its pads. The p path stays on met5 at the
# top and the n path at the bottom.
#
# A plain spiral closes its innermost turn across the axis. In a star the A
# winding ends in the common node c_p (c_n), a met5 column beside the axis
# that also starts the B winding, separation um further in. The B winding
# runs back along the same side and on inward, with crossovers of its own,
# to the pads b_p and b_n at the end of its innermost turn. Current that
# flows from either port towards the common nodes circulates in one sense,
# so the A and B windings aid each other. The trunk is two short wires in
# the separation from the columns to the supply pad v on the axis. A p-tap
# ring (b) surrounds the spiral at the clearance, open at the axis below the
# ports, because a closed ring would be a shorted turn in the spiral's field.
#
# A twin is a met4 wire under rm4 along the centre line of a met5 wire and
# between the same two pads, which then hold met4 and via4, so that the two
# carry the current in parallel. stack names the short branches of a star
# whose wires have twins (b for every turn of the B winding, v for the
# trunk), and stack_turns the inner turns of the A winding.

namespace eval tilco {
    # gap beyond half a turn's width at the axis, via4 area inset in a pad,
    # and met5 width and space (met5.1, met5.2), in um
    variable spiral_rule [dict create gap 2.0 via_inset 0.5 width 1.6 space 1.6]

    # Magic's capacitance of a wire to the substrate in the kit's default
    # extraction style, aF per um2 and per um of edge, for the schematic's
    # model, which has no extraction
    variable spiral_substrate [dict create metal5 {6.32 38.85} metal4 {8.42 36.68}]

    # the same to a met1 plane under the wire (the overlap and side overlap
    # of the style), for the lever study of a ground shield, which no cell
    # draws
    variable spiral_shield [dict create metal5 {9.48 43.19} metal4 {15.03 42.56}]
}

proc tilco::spiral_defaults {} {
    return {kind plain turns 2 width 10 branch_width 10 spacing 2 size 200 clearance 20 b_turns 1 separation 40 \
        stack {} stack_turns 0 l_nh {a {2 2 2}} l_tolerance 5 q_min {a {1 1 1}} q_tt {} \
        matrix_nh {} modes_nh {} mode_tolerance 3 mode_q_min {} mode_q_tt {} loop_q {a {1 1 1}} axis x=0 ring ptap_open}
}

# the branches of a kind, measured from port a, b and c of the bench
proc tilco::spiral_branches {kind} {
    return [expr {$kind eq "star" ? {a b v} : {a}}]
}

# the branches that carry rows: the trunk of a star is a stub in the
# separation, so its figures guard nothing
proc tilco::spiral_guarded {kind} {
    return [expr {$kind eq "star" ? {a b} : {a}}]
}

# the modes of a star, each at its band
proc tilco::spiral_modes {} {
    return {low 1g6 mid 2g6 high 3g9}
}

proc tilco::spiral_check {params} {
    set name spiral
    require $name $params {kind turns width branch_width spacing size b_turns separation stack stack_turns clearance
        l_nh l_tolerance q_min q_tt matrix_nh modes_nh mode_tolerance mode_q_min mode_q_tt loop_q axis ring}
    set params [spiral_shape $params]
    set kind [dict get $params kind]
    set star [expr {$kind eq "star"}]

    # targets, one value per band for each guarded branch and each entry of
    # the port matrix, and one per mode
    set lists [list l_nh [spiral_guarded $kind] q_min [spiral_guarded $kind] matrix_nh [expr {$star ? {l_aa l_bb m} : {}}]]
    foreach {key wanted} $lists {
        set targets [dict get $params $key]
        if {[catch {dict keys $targets} names] || [lsort $names] ne [lsort $wanted]} {
            set what [expr {[llength $wanted] ? "must give [join $wanted {, }]" : "must be empty"}]
            error "$name: parameter $key $what for a $kind spiral, not '$targets'"
        }
        dict for {entry values} $targets {
            if {[llength $values] != 3} {
                error "$name: parameter $key must list 3 values for $entry, one per band, not '$values'"
            }
            foreach value $values {
                if {![string is double -strict $value] || ($value <= 0 && $entry ne "m")} {
                    error "$name: parameter $key holds '$value' for $entry, not a positive number"
                }
            }
        }
    }
    foreach key {modes_nh mode_q_min} {
        set targets [dict get $params $key]
        set wanted [expr {$star ? [dict keys [spiral_modes]] : {}}]
        if {[catch {dict keys $targets} names] || [lsort $names] ne [lsort $wanted]} {
            set what [expr {$star ? "must give the modes [join $wanted {, }]" : "must be empty"}]
            error "$name: parameter $key $what for a $kind spiral, not '$targets'"
        }
        dict for {mode value} $targets {
            if {![string is double -strict $value] || $value <= 0} {
                error "$name: parameter $key holds '$value' for mode $mode, not a positive number"
            }
        }
    }

    # the Q that the loop check judges a loop against, per mode of a star
    # and per band of branch a of a plain spiral
    set targets [dict get $params loop_q]
    set wanted [expr {$star ? [dict keys [spiral_modes]] : {a}}]
    if {[catch {dict keys $targets} names] || [lsort $names] ne [lsort $wanted]} {
        error "$name: parameter loop_q must give [join $wanted {, }] for a $kind spiral, not '$targets'"
    }
    dict for {entry values} $targets {
        if {[llength $values] != ($star ? 1 : 3)} {
            error "$name: parameter loop_q must give [expr {$star ? "one Q" : "3 values, one per band,"}] for $entry, not '$values'"
        }
        foreach value $values {
            if {![string is double -strict $value] || $value <= 0} {
                error "$name: parameter loop_q holds '$value' for $entry, not a positive number"
            }
        }
    }

    # the tt targets, a band and a least Q for some branches, and a least Q
    # for some modes
    set targets [dict get $params q_tt]
    if {[catch {dict size $targets}]} {
        error "$name: parameter q_tt must map branches to a band and a Q, not '$targets'"
    }
    dict for {branch target} $targets {
        if {$branch ni [spiral_guarded $kind]} {
            error "$name: parameter q_tt names '$branch', not a guarded branch of a $kind spiral"
        }
        lassign $target band value
        if {[llength $target] != 2 || $band ni {1g6 2g6 3g9} || ![string is double -strict $value] || $value <= 0} {
            error "$name: parameter q_tt must give branch $branch a band (1g6, 2g6 or 3g9) and a positive Q, not '$target'"
        }
    }
    set targets [dict get $params mode_q_tt]
    if {[catch {dict size $targets}]} {
        error "$name: parameter mode_q_tt must map modes to a Q, not '$targets'"
    }
    dict for {mode value} $targets {
        if {!$star || ![dict exists [spiral_modes] $mode]} {
            error "$name: parameter mode_q_tt names '$mode', not a mode of a $kind spiral"
        }
        if {![string is double -strict $value] || $value <= 0} {
            error "$name: parameter mode_q_tt holds '$value' for mode $mode, not a positive number"
        }
    }
    foreach key {l_tolerance mode_tolerance} {
        set tolerance [dict get $params $key]
        if {![string is double -strict $tolerance] || $tolerance <= 0 || $tolerance >= 100} {
            error "$name: parameter $key must be a percentage above 0 and below 100, not '$tolerance'"
        }
    }
    check_number $name $params clearance [um [rule ring_clear]]
    check_choice $name $params ring {ptap_open}
    if {[check_axis $name $params] ne "x=0"} {
        error "$name: parameter axis is '[dict get $params axis]', but the spiral is drawn about x=0"
    }
    return $params
}

# the checks of the drawn shape alone, which the symbol's netlist also needs
proc tilco::spiral_shape {params} {
    variable spiral_rule
    set name spiral
    check_choice $name $params kind {plain star}
    check_count $name $params turns 1
    foreach key {width branch_width} {
        set value [check_number $name $params $key [dict get $spiral_rule width]]
        if {[iu $value] % 2} {
            error "$name: parameter $key is $value um, not a multiple of 10 nm, so a turn does not centre on its track"
        }
    }
    check_number $name $params spacing [dict get $spiral_rule space]
    set stack [dict get $params stack]
    if {[catch {llength $stack}] || [llength [lsort -unique $stack]] != [llength $stack]} {
        error "$name: parameter stack must list branches once each, not '$stack'"
    }
    foreach part $stack {
        if {$part ni [lrange [spiral_branches [dict get $params kind]] 1 end]} {
            error "$name: parameter stack names '$part', not a short branch of a [dict get $params kind] spiral\
                ([join [lrange [spiral_branches [dict get $params kind]] 1 end] {, }])"
        }
    }
    set turns [check_count $name $params stack_turns 0]
    if {$turns > [dict get $params turns]} {
        error "$name: parameter stack_turns is $turns, more than the [dict get $params turns] turns of the A winding"
    }
    set size [check_number $name $params size]
    if {[iu $size] % 2} {
        error "$name: parameter size is $size um, not a multiple of 10 nm"
    }
    check_count $name $params b_turns 1
    set separation [check_number $name $params separation]
    if {[iu $separation] % 2} {
        error "$name: parameter separation is $separation um, not a multiple of 10 nm"
    }
    # the trunk runs in the separation, a branch width wide and a spacing
    # clear of both windings
    set least [expr {[dict get $params branch_width] + 2 * [dict get $params spacing]}]
    if {[dict get $params kind] eq "star" && $separation < $least - 1e-9} {
        error "$name: parameter separation is $separation um, below the $least um that the trunk needs"
    }

    # the innermost turn needs room for its pads and a leg beyond them
    set plan [spiral_tracks $params]
    lassign [lindex [dict get $plan tracks] end] radius width
    set gap [dict get $plan gap]
    set least [expr {$gap + 2 * $width + [iu [dict get $spiral_rule space]]}]
    if {$radius - $width / 2 < $least} {
        error "$name: the innermost turn has a half size of [um [expr {$radius + $width / 2}]] um,\
            too small for its pads (size $size um, [dict get $params turns] turns)"
    }

    # the crossovers and their pads lie within this distance of the axis
    dict set params crossover [um [expr {$gap + max([iu [dict get $params width]], [iu [dict get $params branch_width]])}]]
    return $params
}

# centre-line half size and width of every turn, outermost first, the number
# of turns of the A winding and the half gap at the axis, in internal units
proc tilco::spiral_tracks {params} {
    variable spiral_rule
    set width [iu [dict get $params width]]
    set branch [iu [dict get $params branch_width]]
    set space [iu [dict get $params spacing]]
    set outer [expr {[iu [dict get $params size]] / 2}]
    set turns [dict get $params turns]

    set widths [lrepeat $turns $width]
    set spaces [lrepeat $turns $space]
    if {[dict get $params kind] eq "star"} {
        lset spaces end [iu [dict get $params separation]]
        lappend widths {*}[lrepeat [dict get $params b_turns] $branch]
        lappend spaces {*}[lrepeat [dict get $params b_turns] $space]
    }
    set tracks {}
    foreach w $widths gap $spaces {
        lappend tracks [list [expr {$outer - $w / 2}] $w]
        set outer [expr {$outer - $w - $gap}]
    }
    set gap [expr {max($width, $branch) / 2 + [iu [dict get $spiral_rule gap]]}]
    return [dict create tracks $tracks turns $turns gap $gap]
}

# The layout as wires and pads. A wire is one marked stretch, one device:
# its layer, width, centre line and the nodes at its ends. A pad is bare
# metal at a node, with a via4 array where a wire on met4 ends.
proc tilco::spiral_plan {params} {
    set plan [spiral_tracks $params]
    set tracks [dict get $plan tracks]
    set turns [dict get $plan turns]
    set gap [dict get $plan gap]
    set half [expr {$gap / 2}]
    set last [expr {[llength $tracks] - 1}]
    set star [expr {[dict get $params kind] eq "star"}]
    set widest [expr {max([iu [dict get $params width]], [iu [dict get $params branch_width]])}]

    set wires {}
    set pads {}
    foreach path {p n} start {-1 1} {
        lassign [lindex $tracks 0] radius width
        lappend pads [list a_$path metal5 [spiral_pad $start $gap $width -$radius] 0]
        set node a_$path
        set points [list [list [expr {$start * ($gap + $width)}] [expr {-$radius}]]]
        set layer metal5
        set side $start
        # every turn runs from the end of the axis at sign from to the other
        set from -1

        for {set turn 0} {$turn <= $last} {incr turn} {
            lassign [lindex $tracks $turn] radius width
            set to [expr {-$from}]
            set end [expr {$to * $radius}]
            set part [expr {$turn < $turns ? "a$turn" : "b"}]
            lappend points [list [expr {$side * $radius}] [expr {$from * $radius}]] [list [expr {$side * $radius}] $end]

            if {$star && $turn == $turns - 1} {
                # the common node, a column from the last turn of the A
                # winding to the first of the B winding, and the trunk, a
                # branch width long, from it to the supply pad in the
                # middle of the separation
                lassign [lindex $tracks [expr {$turn + 1}]] inner branch
                set near [expr {$side * ($half + $branch)}]
                set column [expr {$side * ($half + $branch + $widest)}]
                set outer_edge [expr {$radius + $width / 2}]
                set inner_edge [expr {$inner - $branch / 2}]
                lappend points [list $column $end]
                lappend wires [list $layer $width $points $node c_$path $part]
                lappend pads [list c_$path metal5 [list [expr {min($near, $column)}] \
                    [expr {$to > 0 ? $inner_edge : -$outer_edge}] [expr {max($near, $column)}] \
                    [expr {$to > 0 ? $outer_edge : -$inner_edge}]] 0]
                set middle [expr {$to * (($radius - $width / 2) + ($inner + $branch / 2)) / 2}]
                lappend wires [list metal5 $branch [list [list $near $middle] \
                    [list [expr {$side * $half}] $middle]] c_$path v v]
                set node c_$path
                set points [list [list $column [expr {$to * $inner}]]]
                # the B winding starts back along the same side
                set from $to
                continue
            }

            if {$turn < $last} {
                # crossover to the next turn between two pads
                set next [expr {$to * [lindex $tracks [expr {$turn + 1}] 0]}]
                set jog [expr {($path eq "p") == ($to > 0) ? "metal5" : "metal4"}]
                set via [expr {$jog eq "metal4"}]
                set cross x$turn
                lappend points [list [expr {$side * ($gap + $width)}] $end]
                lappend wires [list $layer $width $points $node ${cross}a_$path $part]
                lappend pads [list ${cross}a_$path $jog [spiral_pad $side $gap $width $end] $via]
                lappend wires [list $jog $width [list [list [expr {$side * $gap}] $end] [list 0 $end] \
                    [list 0 $next] [list [expr {-$side * $gap}] $next]] ${cross}a_$path ${cross}b_$path jog]
                lappend pads [list ${cross}b_$path $jog [spiral_pad [expr {-$side}] $gap $width $next] $via]
                set node ${cross}b_$path
                set points [list [list [expr {-$side * ($gap + $width)}] $next]]
                set side [expr {-$side}]
                set from $to
                continue
            }

            if {$star} {
                lappend points [list [expr {$side * ($gap + $width)}] $end]
                lappend wires [list $layer $width $points $node b_$path $part]
                lappend pads [list b_$path metal5 [spiral_pad $side $gap $width $end] 0]
            } else {
                # the innermost turn closes across the axis
                lappend points [list 0 $end]
                set ends($path) [list $layer $width $points $node]
            }
        }
    }

    if {$star} {
        lappend pads [list v metal5 [list -$half [expr {$middle - $branch / 2}] $half [expr {$middle + $branch / 2}]] 0]
    } else {
        # the two halves of the innermost turn make one wire
        lassign $ends(p) layer width points node
        set tail [lrange [lreverse [lindex $ends(n) 2]] 1 end]
        set points [lreplace $points end end]
        lappend wires [list $layer $width [concat $points $tail] $node [lindex $ends(n) 3] a$last]
    }

    # a met4 twin under each met5 wire of a stacked part, and met4 and via4
    # in the pads at its ends
    set stack [spiral_stacked $params]
    set twins {}
    set joined {}
    foreach wire $wires {
        lassign $wire layer width points one two part
        if {$layer eq "metal5" && $part in $stack} {
            lappend twins [list metal4 $width $points $one $two $part]
            lappend joined $one $two
        }
    }
    set drawn {}
    foreach pad $pads {
        lassign $pad node layer box via
        lappend drawn [list $node $layer $box [expr {$via || $node in $joined}]]
    }
    return [dict create wires [spiral_straight [concat $wires $twins]] pads $drawn gap $gap tracks $tracks]
}

# the parts with a met4 twin under their met5: the short branches b and v
# named by stack, and the inner stack_turns of the A winding, which lie next
# to the common node or the closing point, nearest ground in every mode
proc tilco::spiral_stacked {params} {
    set stack [dict get $params stack]
    set turns [dict get $params turns]
    for {set turn [expr {$turns - [dict get $params stack_turns]}]} {$turn < $turns} {incr turn} {
        lappend stack a$turn
    }
    return $stack
}

# square pad of a turn's width at its end beside the gap
proc tilco::spiral_pad {side gap width y} {
    set x0 [expr {$side * $gap}]
    set x1 [expr {$side * ($gap + $width)}]
    return [list [expr {min($x0, $x1)}] [expr {$y - $width / 2}] [expr {max($x0, $x1)}] [expr {$y + $width / 2}]]
}

# drops repeated points and the middle point of three on one line
proc tilco::spiral_straight {wires} {
    set result {}
    foreach wire $wires {
        lassign $wire layer width points one two part
        set kept {}
        foreach point $points {
            if {[llength $kept] && [lindex $kept end] eq $point} continue
            if {[llength $kept] >= 2} {
                lassign [lindex $kept end-1] xa ya
                lassign [lindex $kept end] xb yb
                lassign $point xc yc
                if {($xa == $xb && $xb == $xc) || ($ya == $yb && $yb == $yc)} {
                    set kept [lreplace $kept end end]
                }
            }
            lappend kept $point
        }
        lappend result [list $layer $width $kept $one $two $part]
    }
    return $result
}

# centre-line length of a wire in internal units
proc tilco::spiral_length {points} {
    set length 0
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a xa ya
        lassign $b xb yb
        incr length [expr {abs($xb - $xa) + abs($yb - $ya)}]
    }
    return $length
}

# the devices that Magic extracts, one per wire: name, model, nodes, w and l
# in um
proc tilco::spiral_devices {params} {
    set devices {}
    set index 0
    foreach wire [dict get [spiral_plan $params] wires] {
        lassign $wire layer width points one two
        set model [expr {$layer eq "metal5" ? "res_generic_m5" : "res_generic_m4"}]
        lappend devices [list R[incr index] $model $one $two [um $width] [um [spiral_length $points]]]
    }
    return $devices
}

proc tilco::spiral_draw {params} {
    variable spiral_rule
    set plan [spiral_plan $params]
    set inset [iu [dict get $spiral_rule via_inset]]

    # wires, each leg stretched over the corners it shares
    foreach wire [dict get $plan wires] {
        lassign $wire layer width points
        set marker [expr {$layer eq "metal5" ? "rm5" : "rm4"}]
        set half [expr {$width / 2}]
        set last [expr {[llength $points] - 2}]
        set index 0
        foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
            lassign $a xa ya
            lassign $b xb yb
            set head [expr {$index > 0 ? $half : 0}]
            set tail [expr {$index < $last ? $half : 0}]
            if {$ya == $yb} {
                set box [expr {$xa < $xb ? [list [expr {$xa - $head}] [expr {$ya - $half}] [expr {$xb + $tail}] [expr {$ya + $half}]] \
                    : [list [expr {$xb - $tail}] [expr {$ya - $half}] [expr {$xa + $head}] [expr {$ya + $half}]]}]
            } else {
                set box [expr {$ya < $yb ? [list [expr {$xa - $half}] [expr {$ya - $head}] [expr {$xa + $half}] [expr {$yb + $tail}]] \
                    : [list [expr {$xa - $half}] [expr {$yb - $tail}] [expr {$xa + $half}] [expr {$ya + $head}]]}]
            }
            rect $layer {*}$box
            rect $marker {*}$box
            incr index
        }
    }

    # pads, labelled where they are ports
    foreach pad [dict get $plan pads] {
        lassign $pad node layer box via
        rect metal5 {*}$box
        if {$via} {
            rect metal4 {*}$box
            lassign $box x0 y0 x1 y1
            rect via4 [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
        }
    }
    foreach pad [dict get $plan pads] {
        lassign $pad node layer box via
        if {![string match x* $node]} {
            port_label $node metal5 {*}$box
        }
    }

    set half [expr {[iu [dict get $params size]] / 2}]
    set distance [expr {[iu [dict get $params clearance]] - [rule ring_clear]}]
    set outer [expr {$half + $distance}]
    ring_around [dict get $params ring] -$outer -$outer $outer $outer b
}

proc tilco::spiral_symbol {params} {
    set values {}
    foreach key {kind turns width branch_width spacing size b_turns separation} {
        dict set values $key [dict get $params $key]
    }
    dict set values stack \"[dict get $params stack]\"
    dict set values stack_turns [dict get $params stack_turns]
    return $values
}

# Magic writes no LEF shape for metal under a resistor marker
proc tilco::spiral_lef {params} {
    return {-hide}
}

# Netlist lines of one spiral instance, for the symbol's formats. nets are
# the nets on the symbol's pins in their order, and inner nodes take the
# instance name as a prefix.
proc tilco::spiral_pins {kind} {
    return [expr {$kind eq "star" ? {a_p a_n c_p c_n v b_p b_n b} : {a_p a_n b}}]
}

proc tilco::spiral_netlist {mode name nets args} {
    set frequency 2.6e9
    if {[dict exists $args frequency]} {
        set frequency [dict get $args frequency]
        dict unset args frequency
    }
    set params [spiral_shape [dict merge [spiral_defaults] $args]]
    set pins [spiral_pins [dict get $params kind]]

    # xschem puts the width of each net (?1) before it in a format that Tcl
    # evaluates
    set nets [lsearch -all -inline -not -regexp $nets {^\?[0-9]+$}]
    if {[llength $nets] != [llength $pins]} {
        error "spiral: $name has [llength $nets] nets for the [llength $pins] pins [join $pins {, }]"
    }
    foreach pin $pins net $nets {
        dict set map $pin $net
    }
    switch -- $mode {
        lvs {
            set lines {}
            foreach device [spiral_devices $params] {
                lassign $device device model one two w l
                set ends {}
                foreach node [list $one $two] {
                    lappend ends [expr {[dict exists $map $node] ? [dict get $map $node] : "${name}_$node"}]
                }
                lappend lines "R${name}_$device [join $ends] sky130_fd_pr__$model W=$w L=$l m=1"
            }
            return [join $lines \n]
        }
        model {
            return [spiral_model $params $name $map $frequency]
        }
        default {
            error "spiral: no netlist mode '$mode'"
        }
    }
}

# The lumped model of the drawn plan, for simulation of the schematic: the
# annotator applied to the generator's own wires, with the body capacitance
# to the substrate from Magic's coefficients. With shield 1 the bodies face
# a grounded met1 shield on the substrate node instead, as in the lever study
# of doc/primitives.rst; no cell draws that shield. loops are closed
# conductors in the field, as annotate::netlist takes them.
proc tilco::spiral_model {params name map frequency {shield 0} {loops {}}} {
    variable spiral_substrate
    variable spiral_shield
    set coefficients [expr {$shield ? $spiral_shield : $spiral_substrate}]
    if {![namespace exists ::annotate]} {
        uplevel #0 [list source [file join [root] model annotate.tcl]]
    }
    set plan [spiral_plan $params]
    set substrate [dict get $map b]

    set labels {}
    set nodes {}
    foreach pad [dict get $plan pads] {
        lassign $pad node layer box
        set label [expr {[dict exists $map $node] ? [dict get $map $node] : "${name}_$node"}]
        if {$label in $labels} {
            error "spiral: $name has two pins on the net $label"
        }
        lappend labels $label
        set corners {}
        foreach value $box {
            lappend corners [um $value]
        }
        dict set nodes $node [dict create label $label box $corners]
    }

    set wires {}
    set lines {}
    set index 0
    foreach wire [dict get $plan wires] {
        lassign $wire layer width points one two
        incr index
        set centre {}
        foreach point $points {
            lappend centre [list [um [lindex $point 0]] [um [lindex $point 1]]]
        }
        set length [um [spiral_length $points]]
        dict set wires W$index [dict create layer $layer width [um $width] length $length \
            ends [list $one $two] points $centre]
        set model [expr {$layer eq "metal5" ? "sky130_fd_pr__res_generic_m5" : "sky130_fd_pr__res_generic_m4"}]
        lappend lines "R${name}_$index [dict get $nodes $one label] [dict get $nodes $two label] $model w=[um $width] l=$length"

        # the body, named as signoff names one, at the middle of the first leg
        lassign [lindex $centre 0] xa ya
        lassign [lindex $centre 1] xb yb
        set body [format "net_%s_%s_%s" [spiral_coordinate [expr {($xa + $xb) / 2.0}]] \
            [spiral_coordinate [expr {($ya + $yb) / 2.0}]] [expr {$layer eq "metal5" ? "m5" : "m4"}]]
        # a met5 wire over its met4 twin sees the substrate by its edges only
        lassign [dict get $coefficients $layer] area edge
        if {$layer eq "metal5" && [lindex $wire 5] in [spiral_stacked $params]} {
            set area 0
        }
        set capacitance [expr {([um $width] * $length * $area + 2 * $length * $edge) * 1e-18}]
        lappend lines "C${name}_body$index $body $substrate $capacitance" "Rfloat${name}_$index $body 0 1e15"
    }
    set geometry [dict create nodes $nodes wires $wires]
    return [string trimright [annotate::netlist [join $lines \n] $geometry $frequency $substrate ${name}_ $shield $loops] \n]
}

# a coordinate in um as signoff writes it in a node name
proc tilco::spiral_coordinate {value} {
    set text [string trimright [string trimright [format %.3f [expr {abs($value)}]] 0] .]
    return [expr {$value < 0 ? "n" : ""}][string map {. _} $text]
}

proc tilco::spiral_view {params} {
    return [expr {[dict get $params kind] eq "star" ? "tilco_spiral" : "tilco_spiral_plain"}]
}
