# An S_Z link is a pair of met4 lines over a met3 shield, cut as in
# tilco_route: line p at -x and line n at +x, both running along y. The
# shield carries no current in this model, which overstates the inductance.

source [file join [file dirname [file normalize [info script]]] annotate.tcl]

namespace eval link {
    # the vco route set's cross-section over the length of a link around bank A
    variable defaults {length 300 width 10 spacing 10}
    variable device sky130_fd_pr__res_generic_m4
}

# the defaults with the given key value pairs, each a positive length in um
proc link::geometry {arguments} {
    variable defaults
    if {[llength $arguments] % 2} {
        error "link: the options '$arguments' are not key value pairs"
    }
    set geometry $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "link: unknown option '$key', not one of [join [dict keys $defaults] {, }]"
        }
        dict set geometry $key $value
    }
    dict for {key value} $geometry {
        inductance::number link $key $value
    }
    return $geometry
}

# partial inductance matrix of lines p and n in H
proc link::matrix {geometry} {
    set metal4 [dict get $annotate::layers metal4]
    set length [dict get $geometry length]
    set width [dict get $geometry width]
    set x [expr {($width + [dict get $geometry spacing]) / 2.0}]
    set lines {}
    foreach side {-1 1} {
        lappend lines [list [list [expr {$side * $x}] 0 [expr {$side * $x}] $length \
            [dict get $metal4 z] $width [dict get $metal4 thickness]]]
    }
    return [inductance::segment_matrix $lines]
}

# Differential loop inductance in nH, the two lines carrying opposite
# currents, and the resistance of one line in ohm at the typical sheet
# resistance over the drawn width.
proc link::figures {args} {
    set geometry [geometry $args]
    set matrix [matrix $geometry]
    set sheet [dict get $annotate::layers metal4 sheet]
    return [dict create \
        l_nh [expr {([lindex $matrix 0 0] + [lindex $matrix 1 1] - 2 * [lindex $matrix 0 1]) * 1e9}] \
        r_ohm [expr {$sheet * [dict get $geometry length] / [dict get $geometry width]}]]
}

# The SPICE lines of a link: on each side the kit's resistor of the drawn
# line, so that the corner applies, then the line's inductor, both inductors
# running from in to out. nodes is {p_in p_out n_in n_out}.
proc link::netlist {prefix nodes args} {
    variable device
    if {![regexp {^\w+$} $prefix]} {
        error "link: the prefix '$prefix' is not a word"
    }
    if {[catch {llength $nodes} count] || $count != 4} {
        error "link: the nodes '$nodes' are not {p_in p_out n_in n_out}"
    }
    foreach node $nodes {
        if {![regexp {^[\w.:]+$} $node]} {
            error "link: the node '$node' is not a SPICE node name"
        }
    }
    set geometry [geometry $args]
    set matrix [matrix $geometry]

    set lines {}
    foreach side {p n} index {0 1} {
        lassign [lrange $nodes [expr {2 * $index}] end] from to
        set inner ${prefix}_${side}_l
        lappend lines [format "R%s_%s %s %s %s w=%.10g l=%.10g" $prefix $side $from $inner $device \
            [dict get $geometry width] [dict get $geometry length]] \
            [format "L%s_%s %s %s %.6e" $prefix $side $inner $to [lindex $matrix $index $index]]
    }
    set k [expr {[lindex $matrix 0 1] / sqrt([lindex $matrix 0 0] * [lindex $matrix 1 1])}]
    lappend lines [format "K%s L%s_p L%s_n %.6f" $prefix $prefix $prefix $k]
    return [join $lines \n]
}
