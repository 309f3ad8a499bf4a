source [file join [file dirname [info script]] lib.tcl]
source [file join $root benches spiral.tcl]
package require tilco

set cases [file join $root tests cases]
set build [expr {[info exists env(TILCO_BUILD)] ? $env(TILCO_BUILD) : [file join $root build]}]
set folder [file join $build tests star]
file delete -force $folder
file mkdir $folder
set header [bench::corner_header test tt [file join $folder header_tt.spice]]

# The figures of a star from a segment listing alone: one resistor a wire
# between its end nodes, as Magic extracts it, annotated at each band and
# measured by the spiral testbench at tt. The listing has no body nodes, so
# the model has no oxide capacitance.
proc star_figures {name} {
    global cases folder header
    set text [bench::read_text star [file join $cases $name.geo] geometry]
    set geometry [annotate::parse_geometry $text]
    set pins [tilco::spiral_pins star]
    set names {}
    dict for {id node} [dict get $geometry nodes] {
        dict set names $id [expr {[dict get $node label] eq "-" ? $id : [dict get $node label]}]
    }
    set lines [list ".subckt $name [join $pins]"]
    dict for {id wire} [dict get $geometry wires] {
        lassign [dict get $wire ends] one two
        set model [expr {[dict get $wire layer] eq "metal5" ? "res_generic_m5" : "res_generic_m4"}]
        lappend lines "R$id [dict get $names $one] [dict get $names $two] sky130_fd_pr__$model W=[dict get $wire width] L=[dict get $wire length]"
    }
    lappend lines "Rring b 0 1e12" ".ends $name"
    set netlist [join $lines \n]\n

    set run [file join $folder $name]
    file mkdir $run
    set annotated {}
    foreach {tag frequency} $spiral::bands {
        set path [file join $run annotated_$tag.spice]
        bench::write_text $path [spiral::band_cell $name [annotate::netlist $netlist $geometry $frequency] $tag]
        lappend annotated $path
    }
    set log [bench::simulate star [spiral::deck $name star $pins $header $annotated] $run spiral]
    return [spiral::figures $log star]
}

# The old drawing runs the trunk against both windings, the new one has no
# current against its neighbour: M goes from about nothing to most of a
# nanohenry, and the mid mode sees about three times the inductance.
set opposed [star_figures star_opposed]
set aiding [star_figures star_aiding]
case star_opposed_m_small {expr {abs([dict get $opposed m_2g6_nh]) < 0.1}} 1
case star_aiding_m_positive {expr {[dict get $aiding m_2g6_nh] > 0.5}} 1
case star_opposed_mid_small {expr {[dict get $opposed l_mid_nh] < 1.0}} 1
case star_aiding_mid_large {expr {[dict get $aiding l_mid_nh] > 1.8}} 1
case star_trunk_sense {
    expr {[dict get $opposed k_bv_2g6] < -0.3 && [dict get $aiding k_bv_2g6] > 0}
} 1

# each mode against the port matrix of the same band by hand (architecture,
# Resonator), on the aiding star
foreach {mode tag} {low 1g6 mid 2g6 high 3g9} {
    case star_${mode}_mode_hand {
        set l_aa [dict get $aiding l_aa_${tag}_nh]
        set l_bb [dict get $aiding l_bb_${tag}_nh]
        set m [dict get $aiding m_${tag}_nh]
        set hand [dict get [dict create low [expr {$l_aa - $m * $m / $l_bb}] high [expr {$l_bb - $m * $m / $l_aa}] \
            mid [expr {($l_aa * $l_bb - $m * $m) / ($l_aa + $l_bb - 2 * $m)}]] $mode]
        near [dict get $aiding l_${mode}_nh] $hand 0.01
    } ok
}

rejects star_listing_missing {star_figures star_missing} "star: *does not exist*"
rejects star_listing_garbled {
    annotate::parse_geometry "# a comment\nwire W1 layer metal5 width"
} "annotate: line 2 of the geometry is not a record*"
case star_listing_comment {
    dict size [dict get [annotate::parse_geometry "# a comment\n[bench::read_text star [file join $cases star_opposed.geo] geometry]"] wires]
} 28
