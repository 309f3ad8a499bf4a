# usage: tclsh benches/route.tcl CELL, from signoff

source [file join [file dirname [file normalize [info script]]] bench.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] model annotate.tcl]

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require tilco

# The capacitance is the imaginary part of each current at 1 MHz, where the
# line resistance of about an ohm does not matter. The loop inductance is
# taken in the high band.
namespace eval route {
    variable frequency 1e6
    variable band 2.6e9
    variable step 0.01
    variable tie 1e9
    variable ports {a_p a_n b_p b_n s}
    variable device sky130_fd_pr__res_generic_m4
}

proc route::params {cell} {
    if {![regexp {^tilco_route_(\w+)$} $cell -> set]} {
        error "route: $cell is not a tilco_route cell"
    }
    return [tilco::resolve route $set]
}

# line p or n, from the two ends that a resistor joins
proc route::side {terminals} {
    foreach side {p n} {
        if {[lsort $terminals] eq [list a_$side b_$side]} {
            return $side
        }
    }
    return {}
}

# Magic gives the met4 under the rm4 marker a node of its own, which carries
# the body capacitance of the line and no device, and signoff ties it to
# ground through 1e15 ohm (an Rfloat line). signoff names such a node after
# its lower left corner in um, with n for a minus sign and the plane last
# (net_n15_1_m4 at x = -15 um), so a body left of the axis is that of line p.
# Each resistor is split into two halves that meet at its body, and the
# Rfloat line of the body is dropped. With inductance, from
# annotate::route_halves, each half is followed by its inductor, and the K
# lines go before the end of the cell.
proc route::with_bodies {text {inductance {}}} {
    variable device
    set number $bench::number
    set text [regsub -all {\n[ \t]*\+} $text " "]

    set lines {}
    set resistors {}
    set bodies {}
    set index 0
    foreach line [split $text \n] {
        incr index
        set words [regexp -all -inline {\S+} $line]
        if {[regexp {^\s*(?:\*|$)} $line]} {
            lappend lines $line
            continue
        }
        if {[string match -nocase *$device* $line]} {
            if {![regexp -nocase "^(R\\S+) (\\S+) (\\S+) ${device}((?: \\S+=\\S+)*)\$" [join $words] -> name one two settings]} {
                error "route: line $index of the netlist names $device but is not a resistor\
                    'Rname node node $device w=W l=L': '[string trim $line]'"
            }
            set values {}
            foreach setting [regexp -all -inline {\S+} $settings] {
                lassign [split $setting =] key value
                dict set values [string tolower $key] $value
            }
            foreach key {w l} {
                if {![dict exists $values $key] || ![regexp "^$number\$" [dict get $values $key]] \
                        || [dict get $values $key] <= 0} {
                    error "route: line $index of the netlist gives $name no positive $key: '[string trim $line]'"
                }
            }
            set side [side [list $two $one]]
            if {$side eq ""} {
                error "route: the resistor $name joins $one and $two, which are not the ends of one line"
            }
            if {[dict exists $resistors $side]} {
                error "route: line $side has two resistors, [dict get $resistors $side name] and $name"
            }
            dict set resistors $side [dict create name $name one $one two $two values $values slot [llength $lines]]
            lappend lines {}
            continue
        }
        if {[string match -nocase rfloat* [lindex $words 0]]} {
            if {[llength $words] != 4 || [lindex $words 2] ne "0"} {
                error "route: line $index of the netlist is not a tie 'Rfloat node 0 value': '[string trim $line]'"
            }
            set node [lindex $words 1]
            if {$node eq "untied_substrate"} {
                lappend lines $line
                continue
            }
            if {![regexp {^net_(n?)\d\w*_m4$} $node -> minus]} {
                error "route: the floating net $node is not the met4 body of a line"
            }
            set side [expr {$minus eq "n" ? "p" : "n"}]
            if {[dict exists $bodies $side]} {
                error "route: line $side has two floating bodies, [dict get $bodies $side] and $node"
            }
            dict set bodies $side $node
            continue
        }
        lappend lines $line
    }

    if {[dict size $resistors] == 0} {
        error "route: the netlist holds no $device"
    }
    foreach side {p n} {
        if {![dict exists $resistors $side]} {
            error "route: line $side has no $device"
        }
        if {![dict exists $bodies $side]} {
            error "route: line $side has no floating body net"
        }
    }

    # the halves, in the slot of each resistor
    foreach side {p n} {
        set resistor [dict get $resistors $side]
        set body [dict get $bodies $side]
        set values [dict get $resistor values]
        set half [format %.6g [expr {[dict get $values l] / 2.0}]]
        dict set values l $half
        set settings {}
        dict for {key value} $values {
            lappend settings $key=$value
        }
        set name [dict get $resistor name]
        set ends [list [dict get $resistor one] $body [dict get $resistor two]]
        set halves {}
        if {$inductance eq ""} {
            lappend halves "${name}a [lindex $ends 0] $body $device [join $settings]" \
                "${name}b $body [lindex $ends 2] $device [join $settings]"
        } else {
            if {![dict exists $inductance inductors $name]} {
                error "route: the inductance holds no halves of $name"
            }
            foreach half {a b} value [dict get $inductance inductors $name] from [lrange $ends 0 1] to [lrange $ends 1 2] {
                lappend halves "$name$half $from $name${half}_l $device [join $settings]" \
                    [format "L%s %s %s %.6e" $name$half $name${half}_l $to $value]
            }
        }
        lset lines [dict get $resistor slot] [join $halves \n]
    }
    if {$inductance ne ""} {
        set couplings {}
        foreach coupling [dict get $inductance couplings] {
            lassign $coupling one two k
            lappend couplings [format "K%s_%s L%s L%s %.6f" $one $two $one $two $k]
        }
        set end [lsearch -regexp -nocase $lines {^\s*\.ends\M}]
        if {$end < 0} {
            error "route: the netlist has no .ends"
        }
        set lines [linsert $lines $end {*}$couplings]
    }
    return [join $lines \n]
}

# Copy r holds 10 mV along each line for the resistance. Copies p and n drive
# one line at both ends in AC, with every other port on a 0 V source.
# The end pads carry no marker, so the capacitance-only extraction gives them
# no resistance, and Magic's resistance extraction stops on these cells. Copy
# r therefore reaches each end through a res_generic_m4 of the pad's size.
# Copy l drives a_p against a_n with b_p and b_n joined and the shield at
# ground, and a_n is tied to ground for the operating point.
proc route::deck {cell header netlist width pad} {
    variable frequency
    variable band
    variable step
    variable tie
    variable ports
    variable device
    set order [bench::subckt_ports route [bench::read_text route $netlist netlist] $cell]
    foreach port $ports {
        if {$port ni $order} {
            error "route: the .subckt $cell has no port $port (it has: $order)"
        }
    }
    if {[llength $order] != [llength $ports]} {
        error "route: the .subckt $cell has ports $order, not $ports"
    }
    if {![file isfile $header]} {
        error "route: the header $header does not exist"
    }

    set lines [list "* line resistance, capacitance and loop inductance of $cell" ".include \"$header\"" ".include \"$netlist\""]
    foreach copy {r p n} {
        set nets {}
        foreach port $order {
            lappend nets ${copy}_$port
        }
        lappend lines "x$copy $nets $cell"
        foreach port $order {
            set node ${copy}_$port
            if {$copy eq "r"} {
                set drive [expr {$port in {a_p a_n} ? $step : 0}]
                if {$port ne "s"} {
                    lappend lines "rpad_$port ${node}_end $node $device w=$width l=$pad"
                    set node ${node}_end
                }
            } else {
                set drive [expr {$port in [list a_$copy b_$copy] ? "dc 0 ac 1" : 0}]
            }
            lappend lines "v${copy}_$port $node 0 $drive"
        }
    }
    set nets {}
    foreach port $order {
        lappend nets [dict get {a_p l_a_p a_n l_a_n b_p l_b b_n l_b s 0} $port]
    }
    lappend lines "xl $nets $cell" "il l_a_n l_a_p dc 0 ac 1" "rtie_l l_a_n 0 $tie"

    set scale "/ (2 * pi * $frequency) * 1e15"
    lappend lines .control "set num_threads=1" "set numdgt=10" op \
        "let r_p = $step / i(vr_b_p)" \
        "let r_n = $step / i(vr_b_n)" \
        "print r_p r_n" \
        "ac lin 1 $frequency $frequency" \
        "let c_p_ff = -imag(i(vp_a_p) + i(vp_b_p)) $scale" \
        "let c_n_ff = -imag(i(vn_a_n) + i(vn_b_n)) $scale" \
        "let cc_p_ff = imag(i(vp_a_n) + i(vp_b_n)) $scale" \
        "let cc_n_ff = imag(i(vn_a_p) + i(vn_b_p)) $scale" \
        "print c_p_ff c_n_ff cc_p_ff cc_n_ff" \
        "ac lin 1 $band $band" \
        "let l_nh = imag(v(l_a_p) - v(l_a_n)) / (2 * pi * $band) * 1e9" \
        "print l_nh" .endc .end
    return [join $lines \n]\n
}

# the one value printed under name; least, where given, is the smallest
# value accepted
proc route::value {text name least} {
    set value [bench::printed route $text $name]
    if {$least ne {} && $value < $least} {
        error "route: $name is [format %e $value], below $least"
    }
    return $value
}

# Figures of a run: the larger of the two lines, resistance per mm and
# capacitance per um of the whole length, and the loop inductance.
proc route::figures {text length} {
    set figures {}
    # Lines with no coupling capacitor still pass some 1e-19 of the line
    # capacitance through the 1 mohm tie of the substrate, and their mutual
    # inductance some 1e-11 (vco set), so a coupling below 1e-9 of it reads
    # as none.
    foreach side {p n} {
        dict set figures r_${side}_ohm [value $text r_$side 1e-9]
        set line [value $text c_${side}_ff 1e-9]
        set coupling [value $text cc_${side}_ff {}]
        if {abs($coupling) < 1e-9 * $line} {
            set coupling 0.0
        } elseif {$coupling < 0} {
            error "route: cc_${side}_ff is $coupling, a negative coupling"
        }
        dict set figures c_${side}_ff $line
        dict set figures cc_${side}_ff $coupling
    }

    set r [expr {max([dict get $figures r_p_ohm], [dict get $figures r_n_ohm])}]
    set c [expr {max([dict get $figures c_p_ff], [dict get $figures c_n_ff])}]
    set cc [expr {max([dict get $figures cc_p_ff], [dict get $figures cc_n_ff])}]
    dict set figures r_ohm $r
    dict set figures r_ohm_per_mm [expr {$r / $length * 1000}]
    dict set figures c_af_per_um [expr {$c / $length * 1000}]
    dict set figures cc_af_per_um [expr {$cc / $length * 1000}]
    dict set figures l_nh [bench::printed route $text l_nh figure]
    return $figures
}

# the centre lines come from the layout that signoff checked
proc route::measure {cell header netlist folder} {
    params $cell
    if {![file isfile $netlist]} {
        error "route: the netlist $netlist does not exist"
    }
    set gds [file join [tilco::root] build gds $cell.gds]
    if {[info exists ::env(TILCO_BUILD)]} {
        set gds [file join $::env(TILCO_BUILD) gds $cell.gds]
    }
    if {![file isfile $gds]} {
        error "route: the layout $gds does not exist"
    }
    characterise $cell $header $netlist [annotate::geometry $gds $cell] $folder
}

proc route::characterise {cell header netlist geometry folder} {
    set params [params $cell]
    file mkdir $folder
    set text [bench::read_text route $netlist netlist]
    set split [file join $folder split.spice]
    bench::write_text $split [with_bodies $text [annotate::route_halves $text $geometry]]
    set pad [dict get $tilco::route_rule pad]
    set log [bench::simulate route [deck $cell $header $split [dict get $params width] $pad] $folder route]
    figures $log [dict get $params length]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bench::main route $argv} message]} {
        puts stderr $message
        exit 1
    }
}
