# usage: tclsh benches/bank.tcl CELL, from signoff

source [file join [file dirname [file normalize [info script]]] bench.tcl]

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require tilco

# The top plates sit at 0.3 V, the level of vdd_core at the tank's centre
# tap, and are driven differentially at 2.6 GHz, the mid band. That is the
# highest frequency at which the bank of port A works, so the switch
# resistance costs the most Q there.
namespace eval bank {
    variable logic 1.8
    variable level 0.3
    variable frequency 2.6e9
    variable ports {top_p top_n c0 c1 c2 c3 vl b}
    variable drains {d_p0 d_p1 d_p2 d_p3 d_n0 d_n1 d_n2 d_n3}
}

# The switch drains of the extracted netlist, named x1_d_p0 and so on after
# the array instance of the schematic. Each must be a net of the cell's own
# body, or the hold voltages would be read from nothing.
proc bank::drain_nets {text cell} {
    variable drains
    set text [regsub -all {\n\+} $text " "]
    set inside 0
    set nets {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $cell]} {
            set inside 1
            continue
        }
        if {!$inside} continue
        if {[lindex $words 0] eq ".ends"} break
        foreach word [lrange $words 1 end] {
            dict set nets $word 1
        }
    }
    set found {}
    foreach drain $drains {
        if {![dict exists $nets x1_$drain]} {
            error "bank: the .subckt $cell has no net x1_$drain, so the hold voltage of the switch drain cannot be read"
        }
        lappend found x1_$drain
    }
    return $found
}

proc bank::params {cell} {
    if {![regexp {^tilco_mimbank_(\w+)$} $cell -> set]} {
        error "bank: $cell is not a tilco_mimbank cell"
    }
    return [tilco::resolve mimbank $set]
}

# holds 0 leaves out the hold voltages, which need the drain nets named
# after the schematic as signoff names them.
proc bank::deck {cell header netlist {holds 1}} {
    variable logic
    variable level
    variable frequency
    variable ports
    variable drains
    set text [bench::read_text bank $netlist netlist]
    set order [bench::subckt_ports bank $text $cell]
    foreach port $ports {
        if {$port ni $order} {
            error "bank: the .subckt $cell has no port $port (it has: $order)"
        }
    }
    if {[llength $order] != [llength $ports]} {
        error "bank: the .subckt $cell has ports $order, not $ports"
    }
    if {$holds} {
        set nets [drain_nets $text $cell]
    }
    if {![file isfile $header]} {
        error "bank: the header $header does not exist"
    }

    set lines [list \
        "* switched capacitor bank $cell" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        "xdut $order $cell" \
        "vvl vl 0 $logic" \
        "vb b 0 0" \
        "vtop_p top_p 0 dc $level ac 0.5" \
        "vtop_n top_n 0 dc $level ac 0.5 180"]
    foreach bit {0 1 2 3} {
        lappend lines "vc$bit c$bit 0 0"
    }

    # hold voltages at code 0
    lappend lines .control "set num_threads=1" "set numdgt=10" op
    if {$holds} {
        set names {}
        foreach drain $drains net $nets {
            lappend lines "let hold_[string range $drain 2 end] = v(xdut.$net)"
            lappend names hold_[string range $drain 2 end]
        }
        lappend lines "print $names"
    }

    # With 1 V between the plates, the differential admittance is half the
    # difference of the two plate currents. Each code's plot is destroyed
    # once printed: kept, the 16 plots of an extraction with its wiring
    # resistance hold 4.5 GB, and 0.5 GB without.
    for {set code 0} {$code < 16} {incr code} {
        foreach bit {0 1 2 3} {
            lappend lines "alter vc$bit dc = [expr {($code >> $bit) & 1 ? $logic : 0}]"
        }
        lappend lines \
            "ac lin 1 $frequency $frequency" \
            "let admittance = (i(vtop_n) - i(vtop_p)) / 2" \
            "let cap_$code = imag(admittance) / (2 * pi * $frequency) * 1e15" \
            "let q_$code = imag(admittance) / real(admittance)" \
            "print cap_$code q_$code" \
            "destroy all"
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}


# Figures from the printed lines, with groups holding the units of bits 0 to
# 3. Capacitance must rise with the code, and a step that does not rise counts
# as at least one LSB off.
proc bank::figures {text groups} {
    for {set code 0} {$code < 16} {incr code} {
        set cap($code) [bench::printed bank $text cap_$code]
        if {$cap($code) <= 0} {
            error "bank: cap_$code is $cap($code), not a positive capacitance"
        }
    }
    set figures [dict create c0_ff $cap(0) c15_ff $cap(15)]

    set lsb [expr {($cap(15) - $cap(0)) / 15.0}]
    if {$lsb == 0} {
        error "bank: codes 0 and 15 give the same capacitance, so the bank has no LSB"
    }
    dict set figures lsb_ff $lsb

    set first [expr {$cap(1) - $cap(0)}]
    if {$first == 0} {
        error "bank: codes 0 and 1 give the same capacitance, so bit 0 has no weight"
    }
    set ratio 0.0
    foreach bit {1 2 3} {
        set ideal [expr {$first * [lindex $groups $bit] / double([lindex $groups 0])}]
        set error [expr {abs(($cap([expr {1 << $bit}]) - $cap(0)) / $ideal - 1) * 100}]
        set ratio [expr {max($ratio, $error)}]
    }
    dict set figures ratio_err_pct $ratio

    set dnl 0.0
    for {set code 1} {$code < 16} {incr code} {
        set step [expr {$cap($code) - $cap([expr {$code - 1}])}]
        set dnl [expr {max($dnl, abs($step / abs($lsb) - 1))}]
    }
    dict set figures dnl_lsb $dnl

    dict set figures q0 [bench::printed bank $text q_0]
    dict set figures q15 [bench::printed bank $text q_15]

    set holds {}
    foreach half {p n} {
        foreach bit {0 1 2 3} {
            lappend holds [bench::printed bank $text hold_$half$bit]
        }
    }
    dict set figures hold_low_v [tcl::mathfunc::min {*}$holds]
    dict set figures hold_high_v [tcl::mathfunc::max {*}$holds]
    return $figures
}

proc bank::measure {cell header netlist folder} {
    set params [params $cell]
    set deck [deck $cell $header $netlist]
    figures [bench::simulate bank $deck $folder bank {singular matrix}] [dict get $params array_params groups]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bench::main bank $argv} message]} {
        puts stderr $message
        exit 1
    }
}
