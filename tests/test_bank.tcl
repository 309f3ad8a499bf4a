source [file join [file dirname [info script]] lib.tcl]
source [file join $root benches bank.tcl]

set cases [file join $root tests cases]
set build [expr {[info exists env(TILCO_BUILD)] ? $env(TILCO_BUILD) : [file join $root build]}]
set folder [file join $build tests bank]
file delete -force $folder
file mkdir $folder

# the lines ngspice prints for codes 0 to 15 and the eight drains
proc printed {caps {holds {0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9}}} {
    set lines {}
    foreach drain {p0 p1 p2 p3 n0 n1 n2 n3} hold $holds {
        lappend lines [format "hold_%s = %e" $drain $hold]
    }
    set code 0
    foreach cap $caps {
        lappend lines [format "cap_%d = %e" $code $cap] [format "q_%d = %e" $code [expr {50.0 - $code}]]
        incr code
    }
    return [join $lines \n]\n
}

# capacitance of every code of a binary bank from the step of each bit
proc binary {steps} {
    set caps {}
    for {set code 0} {$code < 16} {incr code} {
        set cap 100.0
        foreach bit {0 1 2 3} step $steps {
            if {($code >> $bit) & 1} {
                set cap [expr {$cap + $step}]
            }
        }
        lappend caps $cap
    }
    return $caps
}

# a straight bank of 10 fF steps with some codes moved
proc moved {changes} {
    set caps {}
    for {set code 0} {$code < 16} {incr code} {
        lappend caps [expr {100.0 + 10 * $code}]
    }
    foreach {code change} $changes {
        lset caps $code [expr {[lindex $caps $code] + $change}]
    }
    return $caps
}

proc figure {name caps {holds {0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9}} {groups {1 2 4 8}}} {
    format %.6g [dict get [bank::figures [printed $caps $holds] $groups] $name]
}

# largest ratio error of bits 1 to 3
case bank_ratio_picks_bit1 {figure ratio_err_pct [binary {10 20.6 40 80.4}]} 3
case bank_ratio_picks_bit3 {figure ratio_err_pct [binary {10 20.1 40 82.4}]} 3
case bank_ratio_scales_units {figure ratio_err_pct [binary {10 10.3 10 10.1}] {0.9 0.9 0.9 0.9 0.9 0.9 0.9 0.9} {1 1 1 1}} 3

# largest step
case bank_dnl_picks_later {figure dnl_lsb [moved {3 2 11 4}]} 0.4
case bank_dnl_picks_earlier {figure dnl_lsb [moved {3 4 11 2}]} 0.4
case bank_lsb_from_ends {figure lsb_ff [moved {0 -6 15 9}]} 11

# steps that do not rise
case bank_dnl_flat_step {figure dnl_lsb [moved {8 -10}]} 1
case bank_dnl_falling_step {figure dnl_lsb [moved {8 -10.5}]} 1.05
case bank_dnl_falling_bank {
    set caps {}
    for {set code 0} {$code < 16} {incr code} {
        lappend caps [expr {250.0 - 10 * $code}]
    }
    figure dnl_lsb $caps
} 2

# lowest and highest hold
case bank_hold_low_on_p {figure hold_low_v [moved {}] {0.9 0.9 0.62 0.9 0.9 1.05 0.9 0.9}} 0.62
case bank_hold_low_on_n {figure hold_low_v [moved {}] {0.9 1.05 0.9 0.9 0.9 0.9 0.62 0.9}} 0.62
case bank_hold_high_on_n {figure hold_high_v [moved {}] {0.9 0.9 0.62 0.9 0.9 1.05 0.9 0.9}} 1.05
case bank_hold_high_on_p {figure hold_high_v [moved {}] {0.9 1.05 0.9 0.9 0.9 0.9 0.62 0.9}} 1.05
case bank_q_ends {
    set figures [bank::figures [printed [moved {}]] {1 2 4 8}]
    list [dict get $figures q0] [dict get $figures q15]
} "50.0 35.0"

# unreadable runs
rejects bank_rejects_garbled_line {
    bank::figures [string map {"cap_7 = 1.700000e+02" "cap_7 = 1.7e+0x"} [printed [moved {}]]] {1 2 4 8}
} "*cap_7 is '1.7e+0x', not a number*"
rejects bank_rejects_garbled_hold {
    bank::figures [string map {"hold_n1 = 9.000000e-01" "hold_n1 = nan"} [printed [moved {}]]] {1 2 4 8}
} "*hold_n1 is 'nan', not a number*"
rejects bank_rejects_missing_line {
    bank::figures [string map {"hold_n3 = 9.000000e-01\n" ""} [printed [moved {}]]] {1 2 4 8}
} "*hold_n3 was printed 0 times*"
rejects bank_rejects_missing_code {
    bank::figures [string map {"cap_15 = 2.500000e+02\n" ""} [printed [moved {}]]] {1 2 4 8}
} "*cap_15 was printed 0 times*"
rejects bank_rejects_zero_cap {
    bank::figures [printed [moved {4 -140}]] {1 2 4 8}
} "*cap_4 is 0.0, not a positive capacitance*"
rejects bank_rejects_flat_bank {
    bank::figures [printed [lrepeat 16 100.0]] {1 2 4 8}
} "*codes 0 and 15 give the same capacitance*"
rejects bank_rejects_missing_netlist {
    set env(SIGNOFF_HEADER) [file join $folder header.spice]
    set env(SIGNOFF_NETLIST) [file join $folder missing.spice]
    set env(SIGNOFF_DIR) $folder
    exec tclsh [file join $root benches bank.tcl] tilco_mimbank_vco
} "*netlist*missing.spice does not exist*"
rejects bank_rejects_missing_drain {
    set text [bench::read_text bank [file join $cases tilco_mimbank_vco.spice] netlist]
    bank::drain_nets [string map {x1_d_n2 net_n2} $text] tilco_mimbank_vco
} "*has no net x1_d_n2*"
rejects bank_rejects_other_cell {
    bank::params tilco_mimarray_vco
} "bank: tilco_mimarray_vco is not a tilco_mimbank cell"

# The bench's LSB of the vco set at tt, on its committed extraction, against
# a hand sum over the bits of half p. Bit k steps its half by Cm^2 / (Cm +
# Coff) and the differential by half that, with Cm its units of the model's
# 2 fF/um2 x 6.15 um x 6.15 um plus the extracted coupling from top_p to its
# drain, and Coff its switch fingers at a quarter of the four fingers of
# switch_coff_vco.sp each plus the extracted capacitance from its drain to b,
# vl and the gates. The sum leaves out the dividers, the coupling between the
# drains of two bits and the on-resistance at code 15; they took 1.3 % off
# the bench's figure (29.96 against 30.35 fF) on the capacitance-only
# extraction of the 3.25 um fingers.
case bank_matches_hand_vco {
    set params [tilco::resolve mimbank vco]
    set array [dict get $params array_params]
    set drawn [list [dict get $array unit] [dict get $array groups] [dict get $params finger_width] \
        [dict get $params fingers]]
    if {$drawn ne {6 {1 2 4 8} 3.25 {6 17 33 54}}} {
        error "the netlist in tests/cases is drawn for 6 um units, groups 1 2 4 8 and 6, 17, 33 and 54 fingers\
            of 3.25 um, vco now resolves to $drawn"
    }
    set header [file join $folder header.spice]
    set models [kit_section [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt]
    set channel [open $header w]
    puts $channel [join [concat $models {".temp 27" ".param vdd=1.8"}] \n]
    close $channel
    file copy -force [file join $cases switch_coff_vco.sp] $folder

    set netlist [file join $cases tilco_mimbank_vco.spice]
    set figures [bank::measure tilco_mimbank_vco $header $netlist $folder]
    set text [exec ngspice -b [file join $folder switch_coff_vco.sp] 2>@1]
    if {[set found [bench::errors $text {singular matrix}]] ne {}} {
        error "the switch deck reported '[lindex $found 0]'"
    }
    if {![regexp -line {^\s*coff_ff\s*=\s*(\S+)\s*$} $text -> unit_off]} {
        error "the switch deck printed no coff_ff"
    }

    set text [bench::read_text bank $netlist netlist]
    set total 0.0
    foreach bit {0 1 2 3} count {1 2 4 8} fingers {6 17 33 54} {
        set coupling 0.0
        set wiring 0.0
        foreach line [split $text \n] {
            if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> first second value]} continue
            if {$first eq "x1_d_p$bit"} {
                set other $second
            } elseif {$second eq "x1_d_p$bit"} {
                set other $first
            } else {
                continue
            }
            if {$other eq "top_p"} {
                set coupling [expr {$coupling + $value * 1e15}]
            } elseif {$other in {b vl c0 c1 c2 c3}} {
                set wiring [expr {$wiring + $value * 1e15}]
            }
        }
        if {$coupling == 0 || $wiring == 0} {
            error "the committed netlist has no coupling or wiring at x1_d_p$bit"
        }
        set mim [expr {$count * 2.0 * 6.15 * 6.15 + $coupling}]
        set off [expr {$fingers * $unit_off / 4 + $wiring}]
        set total [expr {$total + $mim * $mim / ($mim + $off) / 2}]
    }
    set hand [expr {$total / 15}]

    set value [dict get $figures lsb_ff]
    if {abs($value - $hand) > 0.03 * $hand} {
        format "lsb_ff %.4g fF, hand figure %.4g fF (%+.1f %%)" $value $hand [expr {($value / $hand - 1) * 100}]
    } else {
        set result ok
    }
} ok
