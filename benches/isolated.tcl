# usage: tclsh benches/isolated.tcl [FOLDER]
#
# One device of tilco_modesw_sz in an isolated p-well over deep n-well against
# the plain device, from the kit's models alone: no layout of the well exists.

source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval isolated {
    variable corners {tt ss ff}
    variable set sz

    # DC levels: the tank ports sit at vdd_core, the deep n-well on vdd
    variable tank 0.3
    variable gate 1.8
    variable step 0.01
    variable supply 1.8

    # off capacitance at the mid band, series effect checked at the low band
    variable frequency 2.6e9
    variable low 1.6e9

    # Gate and body resistors, the hold set of biasnet. Any value from 2 kohm
    # keeps the series effect at the low band, so the value is set by the
    # loss that the resistors put on the port.
    variable resistor {value 100000 w 0.35 segments 4 tolerance 20 axis x=0 ring ptap}

    # The p-well edge lies this far outside the diffusion of one device: a
    # p-tap ring 1 um clear and 0.6 um wide, then 0.4 um to the inner edge of
    # the n-well band, as tilco::ring_around draws the nwell ring.
    variable margin 2.0

    # Wiring shares per um that the well leaves as they are: half of the
    # signed-off 0.95 fF/um on each terminal, and the 0.285 ohm of wiring of
    # the 1600 um device (make split, tt).
    variable wiring_ff_per_um 0.475
    variable wiring_ohm_um 456.0

    # Isolated variants: the tie of the body resistor, and ideal bias. The
    # body goes to ground as in the plain device, so every junction stays
    # reverse biased over the tank swing; sourced ties it to the tank level
    # instead, which takes the body effect out of the on-resistance.
    variable variants {isolated ground 0 sourced source 0 ideal ground 1}
}

# fingers, width and p-well of one device of the set
proc isolated::device {params} {
    variable margin
    set span [tilco::um [expr {2 * [tilco::rule diff_licon] + [tilco::rule licon] + [dict get $params row_count] \
        * ([tilco::iu [dict get $params l]] + [tilco::rule licon] + 2 * [tilco::rule licon_poly])}]]
    set finger [dict get $params finger_width]
    set pitch [tilco::um [tilco::row_pitch [tilco::iu $finger] 1]]
    set height [expr {([dict get $params rows] - 1) * $pitch + $finger}]
    set x [expr {$span + 2 * $margin}]
    set y [expr {$height + 2 * $margin}]
    return [dict create fingers [dict get $params fingers] w [dict get $params w] finger $finger \
        l [dict get $params l] diffusion [list $span $height] area [expr {$x * $y}] perimeter [expr {2 * ($x + $y)}]]
}

# Instance text of one finger as Magic extracts it: each drain and source
# column is shared by two fingers, so a finger holds half of a column of
# licon width plus the licon spacing on each side.
proc isolated::finger {device} {
    set finger [dict get $device finger]
    set column [expr {([tilco::um [tilco::rule licon]] + 2 * [tilco::um [tilco::rule licon_poly]]) / 2}]
    set area [format %.4g [expr {$finger * $column}]]
    set perimeter [format %.4g [expr {$finger + 2 * $column}]]
    return "sky130_fd_pr__nfet_01v8 w=$finger l=[dict get $device l] ad=$area pd=$perimeter as=$area ps=$perimeter"
}

# one resistor as a string of segments from a to b, body on the substrate
proc isolated::resistor {name a b segment count} {
    set lines {}
    for {set i 1} {$i <= $count} {incr i} {
        set to [expr {$i == $count ? $b : "${name}_$i"}]
        lappend lines "x${name}_$i $a $to 0 $segment"
        set a $to
    }
    return $lines
}

# The deck of one corner. parts holds the finger instance text, the well
# diode subckt, the resistor segment text and its count, so that a test can
# put linear parts in their place.
proc isolated::deck {header device parts} {
    variable tank
    variable gate
    variable step
    variable supply
    variable frequency
    variable low
    variable variants
    set m [dict get $device fingers]
    set finger "[dict get $parts finger] m=$m"
    set well "[dict get $parts well] area=[format %.4g [dict get $device area]] perim=[format %.4g [dict get $device perimeter]]"
    set segment [dict get $parts segment]
    set count [dict get $parts segments]

    set lines [list "* off capacitance of a mode switch device, plain and isolated" ".include \"$header\"" \
        "vg g 0 $gate" "vt t 0 $tank" "vw w 0 $supply"]

    # plain, at the sign-off bias and at the tank level
    lappend lines "xsignoff dsignoff g 0 0 $finger" "vdsignoff dsignoff 0 $step ac 1"
    lappend lines "xplain dplain g t 0 $finger" "vdplain dplain 0 [expr {$tank + $step}] ac 1"

    # Every isolated device has its own gate and p-well node. A node that the
    # P and N devices of a pair share sits at virtual ground under
    # differential drive, which would undo the series effect.
    foreach {name tie ideal} $variants {
        set body [expr {$tie eq "source" ? "t" : "0"}]
        lappend lines "x$name d$name g$name t b$name $finger" "vd$name d$name 0 [expr {$tank + $step}] ac 1" \
            "xw$name b$name w $well"
        # Ideal bias is a 1 H choke: a short for the operating point and open
        # at the bands. A 1e12 ohm resistor let the body drift on leakage.
        if {$ideal} {
            lappend lines "lg$name g$name g 1" "lb$name b$name $body 1"
        } else {
            lappend lines {*}[resistor rg$name g$name g $segment $count] {*}[resistor rb$name b$name $body $segment $count]
        }
    }

    # one resistor and one well alone, driven from a grounded body
    lappend lines {*}[resistor ralone r r $segment $count] "vr r 0 0 ac 1" "xwalone a w $well" "va a 0 0 ac 1"

    set names {}
    foreach {name tie ideal} [concat {signoff - - plain - -} $variants] {
        lappend names $name
    }

    # The kit's pw2dn has rs = 9e-10 ohm, which the area divides further. A
    # conductance that large swamps the few nA that set the floating body in
    # the operating point (the body rose to 0.66 V at ss), so rs is raised to
    # 1 milliohm, still nothing against the junction's reactance.
    lappend lines ".control" "set num_threads=1"
    if {[dict get $parts well_model] ne ""} {
        foreach {name tie ideal} [concat $variants {alone - -}] {
            lappend lines "altermod @xw$name:[dict get $parts well_model]\[rs\] = 1e-3"
        }
    }
    lappend lines "op"
    foreach name $names {
        set source [expr {$name eq "signoff" ? "" : " - v(t)"}]
        lappend lines "let ron_$name = (v(d$name)$source) / -i(vd$name)" \
            "print ron_$name"
    }
    set bodies {}
    foreach {name tie ideal} $variants {
        lappend bodies "let body_on_$name = v(b$name)" "print body_on_$name"
    }
    lappend lines {*}$bodies "alter vg dc = 0" "op" {*}[string map {_on_ _off_} $bodies]
    foreach {tag hertz} [list 2g6 $frequency 1g6 $low] {
        lappend lines "ac lin 1 $hertz $hertz"
        foreach name $names {
            lappend lines "let coff_${name}_$tag = -imag(i(vd$name)) / (2 * pi * real(frequency))" \
                "let gp_${name}_$tag = -real(i(vd$name))" "print coff_${name}_$tag gp_${name}_$tag"
        }
    }
    lappend lines "let cwell = -imag(i(va)) / (2 * pi * real(frequency))" "print cwell"

    # The inner nodes of a resistor of 100 kohm lag at the bands, so its whole
    # capacitance is taken at 1 MHz.
    lappend lines "ac lin 1 1e6 1e6" "let cres = -imag(i(vr)) / (2 * pi * real(frequency))" "print cres"
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# percent less off capacitance of b than of a at equal on-resistance, where
# the width goes with the on-resistance per um
proc isolated::reduction {ron_a coff_a ron_b coff_b} {
    return [expr {100.0 * (1 - $ron_b * $coff_b / ($ron_a * $coff_a))}]
}

# the figures of one corner from its log, per um of the device width w
proc isolated::figures {text w} {
    variable wiring_ff_per_um
    variable wiring_ohm_um
    variable variants
    variable tank
    set figures {}
    set log {}
    foreach name {signoff plain isolated sourced ideal} {
        dict set log ron_$name [bench::printed isolated $text ron_$name resistance]
        foreach tag {2g6 1g6} {
            dict set log coff_${name}_$tag [bench::printed isolated $text coff_${name}_$tag capacitance]
        }
    }
    foreach name {plain isolated} {
        foreach tag {2g6 1g6} {
            dict set log gp_${name}_$tag [bench::printed isolated $text gp_${name}_$tag conductance]
        }
    }
    foreach name {cwell cres} {
        dict set log $name [bench::printed isolated $text $name capacitance]
    }

    # a body away from its tie voids the run
    foreach {name tie ideal} $variants {
        set expected [expr {$tie eq "source" ? $tank : 0.0}]
        foreach state {on off} {
            set body [bench::printed isolated $text body_${state}_$name]
            if {abs($body - $expected) > 0.05} {
                error "isolated: the body of $name sits at [format %.3f $body] V with the gate $state, not near $expected V"
            }
        }
    }

    foreach name {signoff plain isolated sourced} {
        dict set figures ron_${name}_ohm_um [expr {[dict get $log ron_$name] * $w}]
        dict set figures coff_${name}_ff_per_um [expr {[dict get $log coff_${name}_2g6] * 1e15 / $w}]
    }
    dict set figures coff_ideal_ff_per_um [expr {[dict get $log coff_ideal_2g6] * 1e15 / $w}]

    # equal on-resistance, device alone and with the wiring shares
    set plain_ron [dict get $figures ron_plain_ohm_um]
    set plain_coff [dict get $figures coff_plain_ff_per_um]
    foreach name {isolated sourced} prefix {reduction reduction_sourced} {
        set ron [dict get $figures ron_${name}_ohm_um]
        set coff [dict get $figures coff_${name}_ff_per_um]
        dict set figures ${prefix}_pct [reduction $plain_ron $plain_coff $ron $coff]
        dict set figures ${prefix}_wired_pct [reduction [expr {$plain_ron + $wiring_ohm_um}] \
            [expr {$plain_coff + $wiring_ff_per_um}] [expr {$ron + $wiring_ohm_um}] [expr {$coff + $wiring_ff_per_um}]]
    }

    # the resistors' cost: the share of the ideal series effect left at the
    # low band, the port's parallel resistance and one resistor's capacitance
    set plain [dict get $log coff_plain_1g6]
    dict set figures series_kept_1g6_pct [expr {100.0 * ($plain - [dict get $log coff_isolated_1g6]) \
        / ($plain - [dict get $log coff_ideal_1g6])}]
    foreach tag {1g6 2g6} {
        foreach name {plain isolated} {
            dict set figures rp_${name}_${tag}_kohm [expr {1e-3 / [dict get $log gp_${name}_$tag]}]
        }
    }
    dict set figures resistor_cap_ff [expr {[dict get $log cres] * 1e15}]
    dict set figures well_cap_ff [expr {[dict get $log cwell] * 1e15}]
    return $figures
}

proc isolated::header {corner path} {
    return [bench::corner_header isolated $corner $path]
}

# the figures of the set's device at one corner
proc isolated::measure {corner folder {parts {}}} {
    variable set
    variable resistor
    set device [device [tilco::resolve modesw $set]]
    if {$parts eq {}} {
        set bias [tilco::biasnet_check $resistor]
        set parts [dict create finger [finger $device] well sky130_fd_pr__model__parasitic__diode_pw2dn well_model diodeint \
            segment "sky130_fd_pr__res_high_po w=[dict get $bias w] l=[dict get $bias l]" \
            segments [dict get $bias segments]]
    }
    set run [file join $folder $corner]
    file mkdir $run
    set header [header $corner [file join $run header.spice]]
    set text [bench::simulate isolated [deck $header $device $parts] $run isolated]
    return [figures $text [dict get $device w]]
}

# the least of a figure over the corners
proc isolated::least {results figure} {
    set values {}
    dict for {corner figures} $results {
        lappend values [dict get $figures $figure]
    }
    return [tcl::mathfunc::min {*}$values]
}

proc isolated::main {arguments} {
    variable corners
    if {[llength $arguments] > 1} {
        error "usage: tclsh benches/isolated.tcl \[FOLDER\]"
    }
    variable set
    set folder [expr {[llength $arguments] ? [lindex $arguments 0] : [file join [tilco::root] build isolated]}]
    file mkdir $folder

    set device [device [tilco::resolve modesw $set]]
    lassign [dict get $device diffusion] x y
    foreach {figure value} [list width_um [dict get $device w] diffusion_x_um $x diffusion_y_um $y \
        pwell_area_um2 [dict get $device area] pwell_perimeter_um [dict get $device perimeter]] {
        puts [format "%s = %.5g" $figure $value]
    }
    set results {}
    foreach corner $corners {
        set figures [measure $corner $folder]
        dict set results $corner $figures
        dict for {figure value} $figures {
            puts [format "%s_%s = %.4g" $figure $corner $value]
        }
    }
    foreach figure {reduction_pct reduction_wired_pct} {
        puts [format "%s_least = %.4g" $figure [least $results $figure]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
    package require tilco
    if {[catch {isolated::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
