# usage: tclsh model/annotate.tcl NETLIST GDS CELL FREQUENCY > ANNOTATED
#
# Writes the simulation netlist of an extracted cell whose metal resistors
# are spiral or route segments: each becomes its PDK resistor, its length
# scaled by the skin factor at FREQUENCY, in series with its partial
# inductance, with K lines between the segments, its body capacitance split
# to its ends and a substrate resistor under each end.

source [file join [file dirname [file normalize [info script]]] inductance.tcl]

namespace eval annotate {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # centre height and thickness in um, and typical sheet resistance in
    # ohm per square, which sets the skin depth
    variable layers [dict create \
        metal5 [dict create model sky130_fd_pr__res_generic_m5 z 6.0011 thickness 1.26 sheet 0.0275] \
        metal4 [dict create model sky130_fd_pr__res_generic_m4 z 4.4436 thickness 0.845 sheet 0.046]]

    # substrate resistivity in ohm um (10 ohm cm); the PDK states none
    variable resistivity 1e5

    # Magic's l against the length read from the GDS
    variable tolerance 1e-3

    variable suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

# a SPICE number with an optional scale suffix, or an error naming the line
proc annotate::value {text where} {
    variable suffixes
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$} $text -> number suffix]} {
        error "annotate: $where: '$text' is not a number"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $suffixes [string tolower $suffix]]
    }
    return [expr {$number * $scale}]
}

# the geometry printed by model/segments.py
proc annotate::geometry {gds cell} {
    variable root
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    if {[catch {exec $python [file join $root model segments.py] $gds $cell 2>@1} text]} {
        error "annotate: cannot read the geometry of $cell from $gds: $text"
    }
    return [parse_geometry $text]
}

proc annotate::parse_geometry {text} {
    set nodes {}
    set wires {}
    set index 0
    foreach line [split $text \n] {
        incr index
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
        if {[catch {llength $line}] || [llength $line] % 2 != 0} {
            error "annotate: line $index of the geometry is not a record: '$line'"
        }
        set record [lrange $line 2 end]
        switch -- [lindex $line 0] {
            node {
                dict set nodes [lindex $line 1] $record
            }
            wire {
                foreach key {layer width length ends points} {
                    if {![dict exists $record $key]} {
                        error "annotate: wire [lindex $line 1] of the geometry has no $key"
                    }
                }
                dict set wires [lindex $line 1] $record
            }
            default {
                error "annotate: line $index of the geometry is not a record: '$line'"
            }
        }
    }
    if {[dict size $wires] == 0} {
        error "annotate: the geometry holds no wire"
    }
    return [dict create nodes $nodes wires $wires]
}

# The extracted netlist as lines, with each metal resistor, capacitor and
# floating-node tie read. Any other element is kept as it is.
proc annotate::parse_netlist {text} {
    variable layers
    set models {}
    dict for {layer values} $layers {
        dict set models [dict get $values model] $layer
    }

    set text [regsub -all {\n[ \t]*\+} $text " "]
    set lines {}
    set index 0
    foreach line [split $text \n] {
        incr index
        set words [regexp -all -inline {\S+} $line]
        set first [string index [lindex $words 0] 0]
        if {[llength $words] == 0 || $first eq "*" || $first eq "."} {
            lappend lines [list text $line]
            continue
        }
        if {![regexp {^[A-Za-z]} $first] || [llength $words] < 3} {
            error "annotate: line $index of the netlist is garbled: '[string trim $line]'"
        }
        switch -nocase -- $first {
            R {
                set model [lindex $words 3]
                if {[dict exists $models $model]} {
                    set values {}
                    foreach setting [lrange $words 4 end] {
                        if {![regexp {^(\w+)=(\S+)$} $setting -> key value]} {
                            error "annotate: line $index of the netlist is garbled: '[string trim $line]'"
                        }
                        dict set values [string tolower $key] [value $value "line $index of the netlist"]
                    }
                    foreach key {w l} {
                        if {![dict exists $values $key] || [dict get $values $key] <= 0} {
                            error "annotate: line $index of the netlist gives [lindex $words 0] no positive $key"
                        }
                    }
                    if {[dict exists $values m] && [dict get $values m] != 1} {
                        error "annotate: line $index of the netlist gives [lindex $words 0] m=[dict get $values m]; a segment must be one device"
                    }
                    lappend lines [list segment [lindex $words 0] [lindex $words 1] [lindex $words 2] \
                        [dict get $models $model] [dict get $values w] [dict get $values l]]
                } elseif {[string match -nocase rfloat* [lindex $words 0]]} {
                    lappend lines [list float [lindex $words 1] $line]
                } else {
                    lappend lines [list text $line]
                }
            }
            C {
                if {[llength $words] != 4} {
                    error "annotate: line $index of the netlist is garbled: '[string trim $line]'"
                }
                lappend lines [list capacitor [lindex $words 0] [lindex $words 1] [lindex $words 2] \
                    [value [lindex $words 3] "line $index of the netlist"]]
            }
            default {
                lappend lines [list text $line]
            }
        }
    }
    return $lines
}

# Pairs each extracted segment with a wire of the geometry. Matching starts
# at the labelled nodes and walks along the wires, so that every segment is
# tied to a wire of its own layer, width and length that starts at a node
# already matched. Returns segment name -> {wire forward}.
proc annotate::match {segments geometry} {
    variable tolerance
    set nodes [dict get $geometry nodes]
    set wires [dict get $geometry wires]

    set known {}
    dict for {id node} $nodes {
        if {[dict get $node label] ne "-"} {
            dict set known [dict get $node label] $id
        }
    }

    set matched {}
    set taken {}
    set progress 1
    while {$progress} {
        set progress 0
        foreach segment $segments {
            lassign $segment name one two layer width length
            if {[dict exists $matched $name]} continue
            foreach {near far forward} [list $one $two 1 $two $one 0] {
                if {![dict exists $known $near]} continue
                set found {}
                dict for {id wire} $wires {
                    if {$id in $taken || [dict get $wire layer] ne $layer} continue
                    if {abs([dict get $wire width] - $width) > $tolerance * $width} continue
                    if {abs([dict get $wire length] - $length) > $tolerance * $length + 0.01} continue
                    set ends [dict get $wire ends]
                    set at [lsearch -exact $ends [dict get $known $near]]
                    if {$at < 0} continue
                    lappend found [list $id [expr {$forward == ($at == 0)}] [lindex $ends [expr {1 - $at}]]]
                }
                if {[llength $found] != 1} continue
                lassign [lindex $found 0] id direction other
                dict set matched $name [list $id $direction]
                lappend taken $id
                if {[dict exists $known $far] && [dict get $known $far] ne $other} {
                    error "annotate: segment $name reaches $far at [dict get $known $far] in the netlist's walk but at $other in the layout"
                }
                dict set known $far $other
                set progress 1
                break
            }
        }
    }

    foreach segment $segments {
        lassign $segment name one two layer width length
        if {![dict exists $matched $name]} {
            error "annotate: segment $name ($one to $two, $layer w=$width l=$length) matches no wire of the layout"
        }
    }
    return $matched
}

# Every reading of a node name net_X_Y_PLANE as a point, since signoff
# writes both the sign and the decimal point of a coordinate with letters
# and underscores (net_n15_1_m4 is x = -15, y = 1).
proc annotate::body_points {name} {
    if {![regexp {^net_(.+)_(m[45])$} $name -> numbers plane]} {
        return {}
    }
    set tokens [split $numbers _]
    set points {}
    for {set split 1} {$split < [llength $tokens]} {incr split} {
        set x [coordinate [lrange $tokens 0 $split-1]]
        set y [coordinate [lrange $tokens $split end]]
        if {$x ne "" && $y ne ""} {
            lappend points [list $x $y]
        }
    }
    return [list [expr {$plane eq "m5" ? "metal5" : "metal4"}] $points]
}

proc annotate::coordinate {tokens} {
    if {[llength $tokens] == 1 && [regexp {^(n?)(\d+)$} [lindex $tokens 0] -> sign whole]} {
        return [expr {($sign eq "n" ? -1 : 1) * $whole}]
    }
    if {[llength $tokens] == 2 && [regexp {^(n?)(\d+)$} [lindex $tokens 0] -> sign whole] \
            && [regexp {^\d+$} [lindex $tokens 1]]} {
        return [expr {($sign eq "n" ? -1 : 1) * double("$whole.[lindex $tokens 1]")}]
    }
    return {}
}

# true when the point lies on a leg of the wire, edges included
proc annotate::on_wire {wire x y} {
    set half [expr {[dict get $wire width] / 2.0 + 1e-6}]
    foreach a [lrange [dict get $wire points] 0 end-1] b [lrange [dict get $wire points] 1 end] {
        lassign $a xa ya
        lassign $b xb yb
        if {$x >= min($xa, $xb) - $half && $x <= max($xa, $xb) + $half \
                && $y >= min($ya, $yb) - $half && $y <= max($ya, $yb) + $half} {
            return 1
        }
    }
    return 0
}

# the wires on which a floating node's name can place it; a name such as
# net_124_5_217_m5 reads as (124.5, 217) and as (124, 5.217)
proc annotate::body_candidates {name geometry} {
    lassign [body_points $name] layer points
    set found {}
    foreach point $points {
        lassign $point x y
        dict for {id wire} [dict get $geometry wires] {
            if {[dict get $wire layer] eq $layer && [on_wire $wire $x $y] && $id ni $found} {
                lappend found $id
            }
        }
    }
    return $found
}

# The wire of every floating node, each wire holding one body. A node that
# reads onto two wires takes the one that no other node has settled; one
# left on none or on several is an error.
proc annotate::body_wires {names geometry} {
    set open {}
    foreach name $names {
        dict set open $name [body_candidates $name $geometry]
    }
    set settled {}
    while {[dict size $open]} {
        set progress 0
        dict for {name found} $open {
            set left {}
            foreach id $found {
                if {$id ni [dict values $settled]} {
                    lappend left $id
                }
            }
            if {[llength $found] == 0} {
                error "annotate: the floating node $name lies on 0 wires of the layout, not one"
            }
            if {[llength $found] == 1} {
                set left $found
            }
            if {[llength $left] == 1} {
                dict set settled $name [lindex $left 0]
                dict unset open $name
                set progress 1
            }
        }
        if {!$progress} {
            set name [lindex [dict keys $open] 0]
            error "annotate: the floating node $name lies on [llength [dict get $open $name]] wires of the layout, not one"
        }
    }
    return $settled
}

# Centre line of a wire from its first node to its second, each end
# stretched into its pad up to the pad's middle. Returns the points and, for
# each end, the stretch and the pad's extent across the wire.
proc annotate::centre_line {wire nodes} {
    set points [dict get $wire points]
    set stretches {}
    foreach end {0 1} node [dict get $wire ends] {
        set box [dict get [dict get $nodes $node] box]
        lassign $box x0 y0 x1 y1
        if {$end == 0} {
            lassign [lindex $points 0] xa ya
            lassign [lindex $points 1] xb yb
        } else {
            lassign [lindex $points end] xa ya
            lassign [lindex $points end-1] xb yb
        }
        # outward direction of the end leg
        set dx [expr {$xa == $xb ? 0 : ($xa > $xb ? 1 : -1)}]
        set dy [expr {$ya == $yb ? 0 : ($ya > $yb ? 1 : -1)}]
        if {$dx != 0} {
            set stretch [expr {($x1 - $x0) / 2.0}]
            set across [expr {$y1 - $y0}]
        } else {
            set stretch [expr {($y1 - $y0) / 2.0}]
            set across [expr {$x1 - $x0}]
        }
        lset points [expr {$end == 0 ? 0 : "end"}] [list [expr {$xa + $dx * $stretch}] [expr {$ya + $dy * $stretch}]]
        lappend stretches [list $stretch $across]
    }
    return [list $points $stretches]
}

proc annotate::pieces {points layer width} {
    variable layers
    set z [dict get $layers $layer z]
    set thickness [dict get $layers $layer thickness]
    set pieces {}
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lappend pieces [list {*}$a {*}$b $z $width $thickness]
    }
    return $pieces
}

# The annotated netlist text. substrate is the node that Magic's capacitors
# to the substrate end on. With shield 1 a grounded shield on that node lies
# under the segments, so a body's capacitance to it ends on the shield and no
# substrate resistance carries it.
#
# Each of loops is a closed conductor in the field, given as {name pieces
# ohms} with its centre line as pieces in order round the loop and its
# resistance at the band. It becomes one more inductor of the matrix, in
# series with its resistance and closed on itself.
proc annotate::netlist {text geometry frequency {substrate b} {prefix {}} {shield 0} {loops {}}} {
    variable layers
    variable resistivity
    if {![string is double -strict $frequency] || $frequency <= 0} {
        error "annotate: the frequency must be a positive number in Hz, not '$frequency'"
    }
    if {$shield ni {0 1}} {
        error "annotate: shield must be 0 or 1, not '$shield'"
    }
    set loops [loop_check $loops]
    set lines [parse_netlist $text]
    set segments [segments $lines]
    set matched [match $segments $geometry]
    set nodes [dict get $geometry nodes]
    set wires [dict get $geometry wires]

    # per segment: ends, scaled length, pieces, substrate resistance
    set owner {}
    set names {}
    set all {}
    foreach segment $segments {
        lassign $segment name one two layer width length
        lassign [dict get $matched $name] id forward
        set wire [dict get $wires $id]
        lassign [centre_line $wire $nodes] points stretches
        if {!$forward} {
            set points [lreverse $points]
        }
        set extra 0.0
        foreach stretch $stretches {
            lassign $stretch along across
            set extra [expr {$extra + $along * $width / $across}]
        }
        set factor [inductance::skin_factor [dict get $layers $layer thickness] $frequency [dict get $layers $layer sheet]]
        set span [dict get $wire length]
        if {2 * $span <= $width} {
            error "annotate: wire $id is $span um long and $width um wide; the substrate formula needs a strip longer than half its width"
        }
        dict set segment_data $name [dict create one $one two $two layer $layer width $width \
            length [expr {($length + $extra) * $factor}] \
            substrate [expr {2 * $resistivity * log(2 * $span / $width) / (acos(-1) * $span)}]]
        dict set owner $id $name
        lappend names $name
        lappend all [pieces $points $layer $width]
    }

    # closed loops after the segments
    set loop_names {}
    foreach loop $loops {
        lassign $loop name pieces
        lappend loop_names ${prefix}loop_$name
        lappend all $pieces
    }
    set inductors [concat $names $loop_names]
    set matrix [inductance::segment_matrix $all]

    # floating bodies of the segments
    set floating {}
    foreach line $lines {
        if {[lindex $line 0] eq "float" && [regexp {^net_.*_m[45]$} [lindex $line 1]]} {
            lappend floating [lindex $line 1]
        }
    }
    set bodies {}
    dict for {body id} [body_wires $floating $geometry] {
        if {![dict exists $owner $id]} {
            error "annotate: the floating node $body is the body of a wire with no segment in the netlist"
        }
        dict set bodies $body [dict get $owner $id]
    }

    # capacitors, split at the bodies
    set capacitors {}
    set grounded {}
    foreach line $lines {
        if {[lindex $line 0] ne "capacitor"} continue
        lassign $line kind name a b value
        # Twins, one over the other between the same two nodes, face each
        # other point by point at nearly one potential, so the capacitance
        # between their bodies joins matching ends and carries no current.
        if {[dict exists $bodies $a] && [dict exists $bodies $b]} {
            set one [dict get $segment_data [dict get $bodies $a]]
            set two [dict get $segment_data [dict get $bodies $b]]
            if {[lsort [list [dict get $one one] [dict get $one two]]] eq [lsort [list [dict get $two one] [dict get $two two]]]} {
                continue
            }
        }
        set sides {}
        foreach node [list $a $b] {
            if {[dict exists $bodies $node]} {
                set segment [dict get $bodies $node]
                lappend sides [list [list [dict get $segment_data $segment one] 0.5 $segment] \
                    [list [dict get $segment_data $segment two] 0.5 $segment]]
            } else {
                lappend sides [list [list $node 1.0 {}]]
            }
        }
        foreach left [lindex $sides 0] {
            foreach right [lindex $sides 1] {
                lassign $left first weight_a segment_a
                lassign $right second weight_b segment_b
                if {$first eq $second} continue
                set part [expr {$value * $weight_a * $weight_b}]
                # a body's share to the substrate goes through the substrate
                if {$second eq $substrate && $segment_a ne ""} {
                    dict incr grounded "$segment_a $first" 0
                    dict set grounded "$segment_a $first" [expr {[dict get $grounded "$segment_a $first"] + $part}]
                } elseif {$first eq $substrate && $segment_b ne ""} {
                    dict incr grounded "$segment_b $second" 0
                    dict set grounded "$segment_b $second" [expr {[dict get $grounded "$segment_b $second"] + $part}]
                } else {
                    lappend capacitors [list $first $second $part]
                }
            }
        }
    }

    # the loops, each tied to ground so that its nodes have a dc path
    set looped {}
    foreach loop $loops name $loop_names {
        set index [lsearch -exact $inductors $name]
        lappend looped [format "L%s %s_a %s_b %.6e" $name $name $name [lindex $matrix $index $index]] \
            [format "R%s %s_b %s_a %.6e" $name $name $name [lindex $loop 2]] \
            [format "R%s_tie %s_a 0 1e12" $name $name]
    }

    # output, the added elements before the end of the cell or at the end
    set out {}
    set placed 0
    foreach line $lines {
        switch -- [lindex $line 0] {
            text {
                if {[regexp -nocase {^\s*\.ends} [lindex $line 1]]} {
                    lappend out {*}$looped
                    lappend out {*}[added $inductors $segment_data $matrix $capacitors $grounded $substrate $prefix $shield]
                    set placed 1
                }
                lappend out [lindex $line 1]
            }
            segment {
                set name [lindex $line 1]
                set data [dict get $segment_data $name]
                set model [dict get $layers [dict get $data layer] model]
                lappend out [format "%s %s %s_l %s w=%g l=%.4f" $name [dict get $data one] $name $model \
                    [dict get $data width] [dict get $data length]]
                set index [lsearch -exact $names $name]
                lappend out [format "L%s %s_l %s %.6e" $name $name [dict get $data two] \
                    [lindex $matrix $index $index]]
            }
            float {
                if {![dict exists $bodies [lindex $line 1]]} {
                    lappend out [lindex $line 2]
                }
            }
        }
    }
    if {!$placed} {
        lappend out {*}$looped
        lappend out {*}[added $inductors $segment_data $matrix $capacitors $grounded $substrate $prefix $shield]
    }
    return [join $out \n]\n
}

# the loops, or an error for a bad or repeated name, a loop with no pieces
# or a gap, and a resistance that is not positive
proc annotate::loop_check {loops} {
    if {[catch {llength $loops}]} {
        error "annotate: the loops '$loops' are not a list"
    }
    set names {}
    foreach loop $loops {
        if {[catch {llength $loop} count] || $count != 3} {
            error "annotate: the loop '$loop' is not {name pieces ohms}"
        }
        lassign $loop name pieces ohms
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
            error "annotate: the loop name '$name' is not a letter followed by letters, digits and underscores"
        }
        if {[string tolower $name] in $names} {
            error "annotate: the loop name $name is used twice"
        }
        lappend names [string tolower $name]
        if {[catch {llength $pieces} count] || $count == 0} {
            error "annotate: loop $name has no pieces"
        }
        set ends {}
        foreach piece $pieces {
            inductance::parse "annotate: loop $name" $piece
            lappend ends [lrange $piece 0 1] [lrange $piece 2 3]
        }
        # each piece from the end of the one before it, the first from the end of the last
        set ends [concat [lrange $ends end end] [lrange $ends 0 end-1]]
        foreach {end start} $ends {
            lassign $end xa ya
            lassign $start xb yb
            if {abs($xa - $xb) > 1e-6 || abs($ya - $yb) > 1e-6} {
                error "annotate: loop $name does not close: a piece starts at ($xb, $yb), not where the one before it ends ($xa, $ya)"
            }
        }
        if {![string is double -strict $ohms] || [catch {expr {double($ohms)}} value] || $value <= 0 || $value > 1e308} {
            error "annotate: loop $name has a resistance of '$ohms', not a positive number of ohms"
        }
    }
    return $loops
}

# the segments of the parsed netlist, or an error when it holds none
proc annotate::segments {lines} {
    set segments {}
    foreach line $lines {
        if {[lindex $line 0] eq "segment"} {
            lappend segments [lrange $line 1 end]
        }
    }
    if {[llength $segments] == 0} {
        error "annotate: the netlist holds no metal resistor of a spiral or route segment"
    }
    return $segments
}

# {first second k} for every pair of the named inductors that couple
proc annotate::couplings {names matrix} {
    set couplings {}
    set count [llength $names]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set mutual [lindex $matrix $i $j]
            if {$mutual == 0} continue
            lappend couplings [list [lindex $names $i] [lindex $names $j] \
                [expr {$mutual / sqrt([lindex $matrix $i $i] * [lindex $matrix $j $j])}]]
        }
    }
    return $couplings
}

proc annotate::added {names data matrix capacitors grounded substrate prefix shield} {
    set out {}
    foreach coupling [couplings $names $matrix] {
        lassign $coupling first second k
        lappend out [format "K%s_%s L%s L%s %.6f" $first $second $first $second $k]
    }
    set index 0
    foreach capacitor $capacitors {
        lassign $capacitor a b value
        lappend out [format "Csplit%s%d %s %s %.6e" $prefix [incr index] $a $b $value]
    }
    foreach key [lsort [dict keys $grounded]] {
        lassign $key segment node
        set end [expr {$node eq [dict get $data $segment one] ? 1 : 2}]
        if {$shield} {
            lappend out [format "Coxide%s_%d %s %s %.6e" $segment $end $node $substrate [dict get $grounded $key]]
            continue
        }
        set oxide ${segment}_oxide$end
        lappend out [format "Coxide%s_%d %s %s %.6e" $segment $end $node $oxide [dict get $grounded $key]]
        lappend out [format "Rsubstrate%s_%d %s %s %.4f" $segment $end $oxide $substrate \
            [dict get $data $segment substrate]]
    }
    return $out
}

# A route keeps Magic's split of each line at its body: the route bench
# joins two halves of the kit's resistor at the body node, which carries the
# extracted capacitance. The halves here are the centre line, stretched into
# the pads, cut at the middle. Returns the {first second} inductance in H of
# each segment, first from its first node, and the couplings {HALF HALF K},
# a half being the segment's name with a or b.
proc annotate::route_halves {text geometry} {
    set segments [segments [parse_netlist $text]]
    set matched [match $segments $geometry]
    set nodes [dict get $geometry nodes]
    set wires [dict get $geometry wires]

    set names {}
    set all {}
    foreach segment $segments {
        lassign $segment name one two layer width length
        lassign [dict get $matched $name] id forward
        set points [lindex [centre_line [dict get $wires $id] $nodes] 0]
        if {!$forward} {
            set points [lreverse $points]
        }
        foreach half {a b} part [halve $points] {
            lappend names $name$half
            lappend all [pieces $part $layer $width]
        }
    }
    set matrix [inductance::segment_matrix $all]

    set inductors {}
    foreach segment $segments {
        set name [lindex $segment 0]
        set first [lsearch -exact $names ${name}a]
        dict set inductors $name [list [lindex $matrix $first $first] [lindex $matrix $first+1 $first+1]]
    }
    return [dict create inductors $inductors couplings [couplings $names $matrix]]
}

# a centre line cut in two at half its length
proc annotate::halve {points} {
    set total 0.0
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        set total [expr {$total + abs([lindex $b 0] - [lindex $a 0]) + abs([lindex $b 1] - [lindex $a 1])}]
    }
    if {$total <= 0} {
        error "annotate: the centre line '$points' has no length"
    }
    set left [expr {$total / 2.0}]
    set first [list [lindex $points 0]]
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points $index-1] xa ya
        lassign [lindex $points $index] xb yb
        set step [expr {abs($xb - $xa) + abs($yb - $ya)}]
        if {$step < $left} {
            lappend first [list $xb $yb]
            set left [expr {$left - $step}]
            continue
        }
        set share [expr {$left / $step}]
        set middle [list [expr {$xa + $share * ($xb - $xa)}] [expr {$ya + $share * ($yb - $ya)}]]
        lappend first $middle
        set second [list $middle]
        if {$share == 1.0} {
            incr index
        }
        return [list $first [concat $second [lrange $points $index end]]]
    }
}

proc annotate::main {arguments} {
    if {[llength $arguments] != 4} {
        puts stderr "usage: tclsh model/annotate.tcl NETLIST GDS CELL FREQUENCY"
        return 2
    }
    lassign $arguments path gds cell frequency
    if {[catch {
        if {![file isfile $path]} {
            error "annotate: the netlist $path does not exist"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        puts -nonewline [netlist $text [geometry $gds $cell] $frequency]
    } message]} {
        puts stderr $message
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [annotate::main $argv]
}
