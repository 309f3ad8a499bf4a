# usage: tclsh benches/spiral.tcl CELL, from signoff

source [file join [file dirname [file normalize [info script]]] bench.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] model annotate.tcl]

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require tilco

# Each band is a copy of the cell annotated at its centre frequency. A star
# is driven at port a, b and c in turn, each in a copy of its own, and its
# branches come from the differential impedance matrix of the three ports.
# Its port matrix is that of ports a and b with the supply pad grounded.
namespace eval spiral {
    variable bands {1g6 1.6e9 2g6 2.6e9 3g9 3.9e9}
    variable ports {plain {a} star {a b c}}
    variable tie 1e9

    # Each mode of a star is measured at its own band in a copy with its
    # ports wired as the mode switches wire them: low with port B shorted,
    # high with port A shorted, mid with A joined to B.
    variable modes {low {1g6 a} mid {2g6 a} high {3g9 b}}
}

proc spiral::params {cell} {
    if {![regexp {^tilco_spiral_(\w+)$} $cell -> set]} {
        error "spiral: $cell is not a tilco_spiral cell"
    }
    return [tilco::resolve spiral $set]
}

# the annotated cell renamed for one band
proc spiral::band_cell {cell text tag} {
    set renamed [regsub -nocase -line "^(\\.subckt\\s+)${cell}(\\s)" $text "\\1${cell}_$tag\\2"]
    return [regsub -nocase -line "^(\\.ends\\s+)${cell}\\s*\$" $renamed "\\1${cell}_$tag"]
}

proc spiral::deck {cell kind order header netlists} {
    variable bands
    variable modes
    variable ports
    variable tie
    set pins [tilco::spiral_pins $kind]
    if {[lsort $order] ne [lsort $pins]} {
        error "spiral: the .subckt $cell has ports $order, not $pins"
    }
    if {![file isfile $header]} {
        error "spiral: the header $header does not exist"
    }

    set lines [list "* branch inductance and Q of $cell" ".include \"$header\""]
    foreach netlist $netlists {
        lappend lines ".include \"$netlist\""
    }
    foreach {tag frequency} $bands {
        foreach drive [dict get $ports $kind] {
            set copy s${tag}_$drive
            lappend lines "x$copy [copy_nets $copy $order] ${cell}_$tag" "i$copy ${copy}_${drive}_n ${copy}_${drive}_p dc 0 ac 1"
            if {$kind eq "plain"} {
                lappend lines "rtie$copy ${copy}_a_n 0 $tie"
            }
        }
    }
    if {$kind eq "star"} {
        lappend lines {*}[mode_copies $cell $order]
    }

    lappend lines .control "set num_threads=1" "set numdgt=10"
    foreach {tag frequency} $bands {
        lappend lines "ac lin 1 $frequency $frequency" "let w = 2 * pi * $frequency"
        if {$kind eq "plain"} {
            lappend lines "let z = v(s${tag}_a_a_p) - v(s${tag}_a_a_n)" \
                "let l_a_${tag}_nh = imag(z) / w * 1e9" "let q_a_$tag = imag(z) / real(z)" \
                "print l_a_${tag}_nh q_a_$tag"
            continue
        }
        # z_XY is port X's voltage with port Y driven
        foreach drive {a b c} {
            foreach port {a b c} {
                lappend lines "let z_$port$drive = v(s${tag}_${drive}_${port}_p) - v(s${tag}_${drive}_${port}_n)"
            }
        }
        lappend lines "let za = z_aa - z_ac - z_ca + z_cc" "let zb = z_bb - z_bc - z_cb + z_cc" "let zv = z_cc" \
            "let mab = imag(z_ba - z_ca - z_bc + z_cc)" "let mav = imag(z_ac - z_cc)" "let mbv = imag(z_bc - z_cc)"
        foreach branch {a b v} {
            lappend lines "let l_${branch}_${tag}_nh = imag(z$branch) / w * 1e9" \
                "let q_${branch}_$tag = imag(z$branch) / real(z$branch)"
        }
        lappend lines "let k_ab_$tag = mab / sqrt(imag(za) * imag(zb))" \
            "let k_av_$tag = mav / sqrt(imag(za) * imag(zv))" \
            "let k_bv_$tag = mbv / sqrt(imag(zb) * imag(zv))" \
            "print l_a_${tag}_nh q_a_$tag l_b_${tag}_nh q_b_$tag l_v_${tag}_nh q_v_$tag k_ab_$tag k_av_$tag k_bv_$tag"

        # port matrix with the supply pad grounded and the common nodes free
        lappend lines "let l_aa_${tag}_nh = imag(z_aa) / w * 1e9" "let l_bb_${tag}_nh = imag(z_bb) / w * 1e9" \
            "let m_${tag}_nh = imag(z_ba) / w * 1e9" "print l_aa_${tag}_nh l_bb_${tag}_nh m_${tag}_nh"
        foreach {mode setting} $modes {
            lassign $setting band drive
            if {$band ne $tag} continue
            lappend lines "let z_$mode = v(m${mode}_${drive}_p) - v(m${mode}_${drive}_n)" \
                "let l_${mode}_nh = imag(z_$mode) / w * 1e9" "let q_$mode = imag(z_$mode) / real(z_$mode)" \
                "print l_${mode}_nh q_$mode"
        }
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# the nets of one copy, the ring and the supply pad on ground
proc spiral::copy_nets {copy order} {
    set nets {}
    foreach pin $order {
        lappend nets [expr {$pin in {b v} ? 0 : "${copy}_$pin"}]
    }
    return $nets
}

# the mode copies of a star: the drive at the mode's active port, the other
# port shorted or joined to it through 0 V sources
proc spiral::mode_copies {cell order} {
    variable modes
    set lines {}
    foreach {mode setting} $modes {
        lassign $setting tag drive
        set copy m$mode
        lappend lines "x$copy [copy_nets $copy $order] ${cell}_$tag" "i$copy ${copy}_${drive}_n ${copy}_${drive}_p dc 0 ac 1"
        switch -- $mode {
            low {lappend lines "v${copy}_short ${copy}_b_p ${copy}_b_n 0"}
            high {lappend lines "v${copy}_short ${copy}_a_p ${copy}_a_n 0"}
            mid {lappend lines "v${copy}_join_p ${copy}_a_p ${copy}_b_p 0" "v${copy}_join_n ${copy}_a_n ${copy}_b_n 0"}
        }
    }
    return $lines
}

proc spiral::figures {text kind} {
    variable bands
    variable modes
    set figures {}
    foreach {tag frequency} $bands {
        set names [expr {$kind eq "plain" ? [list l_a_${tag}_nh q_a_$tag] \
            : [list l_a_${tag}_nh q_a_$tag l_b_${tag}_nh q_b_$tag l_v_${tag}_nh q_v_$tag k_ab_$tag k_av_$tag k_bv_$tag \
                l_aa_${tag}_nh l_bb_${tag}_nh m_${tag}_nh]}]
        foreach name $names {
            set positive [expr {[string match {[km]_*} $name] ? "" : "figure"}]
            dict set figures $name [bench::printed spiral $text $name $positive]
        }
    }
    if {$kind eq "star"} {
        foreach mode [dict keys $modes] {
            foreach name [list l_${mode}_nh q_$mode] {
                dict set figures $name [bench::printed spiral $text $name figure]
            }
        }
    }
    return $figures
}

# loops, closed conductors in the field, go into the lumped model as
# annotate::netlist takes them (benches/loop.tcl); signoff passes none
proc spiral::measure {cell header netlist folder {loops {}}} {
    variable bands
    set params [params $cell]
    set kind [dict get $params kind]
    file mkdir $folder
    set text [bench::read_text spiral $netlist netlist]
    set order [bench::subckt_ports spiral $text $cell]

    set gds [file join [tilco::root] build gds $cell.gds]
    if {[info exists ::env(TILCO_BUILD)]} {
        set gds [file join $::env(TILCO_BUILD) gds $cell.gds]
    }
    if {![file isfile $gds]} {
        error "spiral: the layout $gds does not exist"
    }
    set geometry [annotate::geometry $gds $cell]

    set netlists {}
    foreach {tag frequency} $bands {
        set path [file join $folder annotated_$tag.spice]
        bench::write_text $path [band_cell $cell [annotate::netlist $text $geometry $frequency b {} 0 $loops] $tag]
        lappend netlists $path
    }
    set log [bench::simulate spiral [deck $cell $kind $order $header $netlists] $folder spiral]
    return [figures $log $kind]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bench::main spiral $argv} message]} {
        puts stderr $message
        exit 1
    }
}
