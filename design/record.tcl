# usage: tclsh design/record.tcl SIGNOFF_FOLDER TABLE
#
# Writes the parasitic table of the tank from a finished library sign-off
# run (make parasitics): the figures that its benches printed at each
# corner, and the capacitances that no bench prints, from small decks on the
# netlists that the run extracted and simulated.

source [file join [file dirname [file dirname [file normalize [info script]]]] benches bench.tcl]
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require tilco

namespace eval record {
    variable corners {tt ss ff}
    # the nets of a mode switch's ports in the on deck: device p driven,
    # device n beside it at the tank's level, gates on, bodies and substrate
    # at 0 V and a deep n-well at the supply
    variable switch_nets {d_p d s_p s d_n y s_n y g g vg g vb 0 w w b 0}

    # The parts and their states that load each port in each mode. A mode
    # switch loads a tank node with each terminal. In the low and high modes
    # the far terminal of an off S_Z sits on the shorted port, and the
    # joined sources of S_X and S_Y are a virtual ground.
    # The idle port of the low and high modes matters only to the sweep.
    variable loads {
        low  {a {bank_a var_a core_a sy_off sz_off link spiral_a} b {bank_b var_b core_b sx_on sz_off spiral_b}}
        mid  {a {bank_a var_a core_a sy_off sz_on link spiral_a} b {bank_b var_b core_b sx_off sz_on spiral_b}}
        high {a {bank_a var_a core_a sy_on sz_off link spiral_a} b {bank_b var_b core_b sx_off sz_off spiral_b}}
    }
}

# every "name = value" line of a bench's log, or an error
proc record::log_figures {path} {
    set text [bench::read_text record $path "bench log"]
    set figures {}
    set index 0
    foreach line [split $text \n] {
        incr index
        if {[string trim $line] eq ""} continue
        if {![regexp "^\\s*(\\w+)\\s*=\\s*($bench::number)\\s*\$" $line -> name value]} {
            error "record: line $index of $path is not 'name = number': '[string trim $line]'"
        }
        dict set figures $name [expr {double($value)}]
    }
    return $figures
}

proc record::bench_figures {folder bench corner names} {
    set figures [log_figures [file join $folder spec $bench $corner command.log]]
    set kept {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "record: the $bench run at $corner printed no $name"
        }
        dict set kept $name [dict get $figures $name]
    }
    return $kept
}

# Device p of a mode switch with its gate at 1.8 V and its source at the
# tank's level vdd: the on-resistance with 10 mV across, which the body
# effect of vdd raises above the signed-off figure at 0 V, and the on
# capacitance with drain and source joined and driven. {ron con}
proc record::switch_on {folder set corner vdd} {
    variable switch_nets
    set run [file join $folder spec ron_$set $corner]
    set cell tilco_modesw_$set
    set cells [file join $run cells.spice]
    set nets {}
    foreach port [bench::subckt_ports record [bench::read_text record $cells netlist] $cell] {
        if {![dict exists $switch_nets $port]} {
            error "record: the mode switch $cell has a port $port that the on deck does not know"
        }
        lappend nets [dict get $switch_nets $port]
    }
    set drain [expr {$vdd + 0.01}]
    set deck [list "* on-resistance and capacitance of $cell at the tank level" \
        ".include \"[file join $run header.spice]\"" ".include \"$cells\"" \
        "xdut $nets $cell" "vd d 0 dc $drain" "vs s 0 dc $vdd" "vy y 0 dc $vdd" "vg g 0 1.8" "vw w 0 1.8" \
        .control "set num_threads=1" op "let ron_ohm = 0.01 / i(vs)" "print ron_ohm" \
        "alter vd dc = $vdd" "alter @vd\[acmag\] = 1" "alter @vs\[acmag\] = 1" "ac lin 1 2.6e9 2.6e9" \
        "let con_ff = -imag(i(vd) + i(vs)) / (2 * pi * 2.6e9) * 1e15" "print con_ff" .endc .end]
    set scratch [file join [file dirname $folder] design_record $set$corner]
    set log [bench::simulate record [join $deck \n]\n $scratch on]
    return [list [bench::printed record $log ron_ohm figure] [bench::printed record $log con_ff figure]]
}

# The differential capacitance of one core: drains at vdd driven in
# antiphase, each gate coupled to the opposite drain and biased at the gate
# voltage through 1 Mohm, the source on ground.
proc record::core {folder cell corner vdd gate} {
    set header [file join $folder spec ron_sz $corner header.spice]
    set netlist [file join $folder netlists $cell.spice]
    foreach path [list $header $netlist] {
        if {![file isfile $path]} {
            error "record: $path does not exist"
        }
    }
    set deck [list "* differential capacitance of $cell" ".include \"$header\"" ".include \"$netlist\"" \
        "xdut d_p d_n 0 0 g_p g_n $cell" "vdp d_p 0 dc $vdd ac 0.5" "vdn d_n 0 dc $vdd ac 0.5 180" \
        "cgp g_p d_n 10p" "cgn g_n d_p 10p" "rgp g_p bias 1meg" "rgn g_n bias 1meg" "vbias bias 0 $gate" \
        .control "set num_threads=1" "ac lin 1 2.6e9 2.6e9" \
        "let c_ff = -imag(i(vdp) - i(vdn)) / 2 / (2 * pi * 2.6e9) * 1e15" "print c_ff" .endc .end]
    set scratch [file join [file dirname $folder] design_record $cell$corner]
    set log [bench::simulate record [join $deck \n]\n $scratch core]
    return [bench::printed record $log c_ff figure]
}

# The spiral's own capacitance seen at a port, from its inductance at two
# bands: 1/L(w) = 1/L0 - w^2 C for an inductor with a shunt capacitance.
proc record::self_capacitance {low_nh high_nh low_hz high_hz} {
    set pi [expr {acos(-1)}]
    set value [expr {(1.0 / ($low_nh * 1e-9) - 1.0 / ($high_nh * 1e-9))
        / ((2 * $pi * $high_hz) ** 2 - (2 * $pi * $low_hz) ** 2) * 1e15}]
    if {$value < 0} {
        error "record: the port inductance falls from $low_nh to $high_nh nH, which no shunt capacitance gives"
    }
    return $value
}

proc record::commit {} {
    set root [tilco::root]
    if {[catch {exec git -C $root rev-parse --short=7 HEAD} hash]} {
        error "record: cannot read the commit of $root: $hash"
    }
    set dirty [expr {[catch {exec git -C $root status --porcelain --untracked-files=no} changes] || $changes ne ""}]
    return [expr {$dirty ? "$hash with uncommitted changes" : $hash}]
}

proc record::table {folder} {
    variable corners
    variable loads
    set targets [source [file join [tilco::root] design targets.tcl]]
    set report [file join $folder report.json]
    if {![file isfile $report]} {
        error "record: $folder holds no report.json of a finished sign-off run"
    }

    set parts {}
    foreach corner $corners {
        foreach set [dict keys [tilco::sets modesw]] {
            if {![file isdirectory [file join $folder spec ron_$set]]} {
                error "record: the sign-off run in $folder ran no ron_$set bench for tilco_modesw_$set"
            }
            set params [tilco::resolve modesw $set]
            set width [dict get $params w]
            set part [expr {[dict get $params well] eq "isolated" ? "isolated" : "switch"}]_$set
            set figures [bench_figures $folder ron_$set $corner {ron_ohm coff_d_ff coff_s_ff}]
            set off [expr {max([dict get $figures coff_d_ff], [dict get $figures coff_s_ff])}]
            lassign [switch_on $folder $set $corner [dict get $targets vdd_v]] ron con
            dict set parts $part $corner [dict create w_um $width \
                ron_ohm_um [expr {[dict get $figures ron_ohm] * $width}] \
                ron_tank_ohm_um [expr {$ron * $width}] \
                coff_ff_per_um [expr {$off / $width}] \
                con_ff_per_um [expr {$con / $width}]]
        }
        foreach port {a b} {
            set cell [dict get $targets banks $port]
            set bench bank_[string map {tilco_mimbank_ {}} $cell]
            dict set parts bank_$port $corner [bench_figures $folder $bench $corner {c0_ff c15_ff q0 q15}]
            set cell [dict get $targets varactors $port]
            set bench var_[string map {tilco_varactor_ {}} $cell]
            dict set parts var_$port $corner [bench_figures $folder $bench $corner {c_0v_ff c_0v9_ff c_1v8_ff q_min}]
            set cell [dict get $targets cores $port]
            dict set parts core_$port $corner [dict create c_ff \
                [core $folder $cell $corner [dict get $targets vdd_v] [dict get $targets gate_v]]]
        }
        dict set parts route $corner [bench_figures $folder route_vco $corner {c_af_per_um r_ohm_per_mm}]
        dict set parts route $corner width_um [dict get [tilco::resolve route vco] width]
        dict set parts mim $corner [bench_figures $folder cap_vco $corner {unit_high_ff}]

        set names {}
        foreach tag {1g6 2g6 3g9} {
            lappend names l_aa_${tag}_nh l_bb_${tag}_nh m_${tag}_nh
            foreach branch {a b v} {
                lappend names l_${branch}_${tag}_nh q_${branch}_$tag
            }
        }
        lappend names l_low_nh q_low l_mid_nh q_mid l_high_nh q_high
        set spiral [bench_figures $folder spiral_vco $corner $names]
        dict set spiral c_a_ff [self_capacitance [dict get $spiral l_aa_1g6_nh] [dict get $spiral l_aa_3g9_nh] 1.6e9 3.9e9]
        dict set spiral c_b_ff [self_capacitance [dict get $spiral l_bb_1g6_nh] [dict get $spiral l_bb_3g9_nh] 1.6e9 3.9e9]
        dict set parts spiral $corner $spiral
    }
    return [dict create run [dict create config signoff/prims.toml commit [commit]] loads $loads parts $parts]
}

# the table as a Tcl file that returns it, one part and corner a line
proc record::format_table {table} {
    set lines [list "# generated by design/record.tcl (make parasitics) from the sign-off run named below;" \
        "# edit the generator, not this file" "return \{" \
        "    run \{[dict get $table run]\}" "    loads \{"]
    dict for {mode ports} [dict get $table loads] {
        lappend lines "        $mode \{$ports\}"
    }
    lappend lines "    \}" "    parts \{"
    dict for {part corners} [dict get $table parts] {
        lappend lines "        $part \{"
        dict for {corner values} $corners {
            set pairs {}
            dict for {name value} $values {
                lappend pairs $name [format %.6g $value]
            }
            lappend lines "            $corner \{$pairs\}"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}" "\}"
    return [join $lines \n]\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh design/record.tcl SIGNOFF_FOLDER TABLE"
        exit 2
    }
    if {[catch {
        set text [record::format_table [record::table [lindex $argv 0]]]
        bench::write_text [lindex $argv 1] $text
    } message]} {
        puts stderr $message
        exit 1
    }
}
