source [file join [file dirname [info script]] lib.tcl]
source [file join $root benches split.tcl]

set cases [file join $root tests cases]
set build [expr {[info exists env(TILCO_BUILD)] ? $env(TILCO_BUILD) : [file join $root build]}]
set folder [file normalize [file join $build tests split]]
file delete -force $folder
file mkdir $folder

# tech text
set tech [join [list \
    "extract" \
    " style ngspice variants (),(orig),(si),(hrhc)" \
    "variants (),(orig),(si)" \
    " resist (allm3)/metal3\t 47" \
    " contact m3c\t\t3410" \
    "variants (hrhc),(hrlc)" \
    " resist (allm3)/metal3\t 60" \
    " contact m3c\t\t4000" \
    "variants *" \
    "end" \
] \n]

case split_variant_changes_default_section {
    expr {[split::variant $tech {met3 via2}] eq [string map [list \
        " resist (allm3)/metal3\t 47" " resist (allm3)/metal3 1" \
        " contact m3c\t\t3410" " contact m3c 1"] $tech]}
} 1
case split_variant_base_unchanged {
    expr {[split::variant $tech {}] eq $tech}
} 1
rejects split_variant_rejects_unknown_group {
    split::variant $tech rdl
} "*no group rdl*"
rejects split_variant_rejects_missing_line {
    split::variant $tech via4
} "*group via4*no line 'contact via4'"
rejects split_variant_rejects_no_default_section {
    split::variant [string map {"variants (),(orig),(si)\n" ""} $tech] met3
} "*no default extraction section*"

# shares
case split_shares_signs {
    set figures {base 2.0 all 0.5 model 1.75}
    foreach name [dict keys $split::groups] {
        dict set figures $name 2.0
    }
    dict set figures met3 1.5
    dict set figures via2 2.25
    set shares [split::shares $figures]
    list [dict get $shares met3] [dict get $shares via2] [dict get $shares met1] \
        [dict get $shares wiring] [dict get $shares model]
} {0.5 -0.25 0.0 1.5 0.25}
rejects split_shares_rejects_missing_variant {
    split::shares {base 2.0 all 0.5 model 1.75}
} "*no figure for variant*"

# kit model
case split_model_zeroes_nrd_nrs {
    split::without_model [join {
        "X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.725 w=5 l=0.15"
        "R0 d d.n1 0.5"
    } \n]
} "X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.725 w=5 l=0.15 nrd=0 nrs=0\nR0 d d.n1 0.5"
rejects split_model_rejects_no_device {
    split::without_model "R0 d d.n1 0.5"
} "*no sky130_fd_pr__nfet_01v8 device*"

# header
case split_header_tt {
    set text [bench::read_text split [split::header tt [file join $folder header_tt.spice]] header]
    set lines [split [string trim $text] \n]
    set missing {}
    foreach line $lines {
        if {[regexp {^\.include (\S+)$} $line -> path] && ![file isfile $path]} {
            lappend missing $path
        }
    }
    list [lrange $lines end-1 end] [llength [lsearch -all -regexp $lines {^\.include /}]] $missing
} {{{.temp 27} {.param vdd=1.8}} 1[0-9] {}}

# unreadable runs and missing files
rejects split_rejects_garbled_line {
    split::finish ron $folder garbled [open |[list printf "ron_p = 3.0e+0x\nron_n = 3.0e+00\n"] r]
} "*ron_p is '3.0e+0x', not a positive resistance*"
rejects split_rejects_ngspice_error {
    split::finish ron $folder failed [open |[list printf "Error: no such vector ron_p\n"] r]
} "*ngspice reported 'Error: no such vector ron_p'*"
# bank series resistance: cap_0 = 150 fF and q_0 = 20 give B = 2 pi 2.6e9
# 150e-15 = 2.45044e-3 S, G = B / 20, and G / (G^2 + B^2) = 0.05 / (B *
# 1.0025) = 20.354 ohm; cap_15 = 600 fF and q_15 = 5 give B = 9.80177e-3 S
# and 0.2 / (B * 1.04) = 19.620 ohm, a lower resistance at a lower Q
proc bank_text {cap0 q0 cap15 q15} {
    return "cap_0 = $cap0\nq_0 = $q0\ncap_15 = $cap15\nq_15 = $q15\n"
}
case split_bank_matches_hand {
    set figures [split::figures bank [bank_text 150 20 600 5]]
    list [format %.3f [dict get $figures r0_ohm]] [format %.3f [dict get $figures r15_ohm]]
} {20.354 19.620}
case split_bank_codes_in_both_orders {
    set figures [split::figures bank [bank_text 600 5 150 20]]
    list [format %.3f [dict get $figures r0_ohm]] [format %.3f [dict get $figures r15_ohm]]
} {19.620 20.354}
rejects split_bank_rejects_garbled_line {
    split::figures bank [bank_text 150 2O 600 5]
} "*q_0 is '2O', not a number*"
rejects split_bank_rejects_missing_code {
    split::figures bank "cap_0 = 150\nq_0 = 20\ncap_15 = 600\n"
} "*q_15 was printed 0 times*"
rejects split_bank_rejects_negative_q {
    split::figures bank [bank_text 150 20 600 -5]
} "*code 15 gives C = 600.0 fF and Q = -5.0, not a lossy capacitor*"
case split_kind_of_cells {
    list [split::kind tilco_modesw_sz] [split::kind tilco_mimbank_small]
} {ron bank}
rejects split_kind_rejects_other_cell {
    split::kind tilco_varactor_vco
} "*no figure for tilco_varactor_vco*"

# at ss the kit's resistors and capacitors take signoff's high corner
case split_header_ss {
    set text [bench::read_text split [split::header ss [file join $folder header_ss.spice]] header]
    list [regexp -all {parameters_res_high\.spice} $text] [regexp -all {res_high__cap_high\.spice} $text] \
        [regexp -all {_nom\.spice|res_typical} $text] [regexp -all -line {^\.temp 125$} $text]
} {1 1 0 1}
rejects split_rejects_missing_gds {
    exec env TILCO_BUILD=[file join $folder empty] tclsh [file join $root benches split.tcl] tilco_modesw_sz
} "*layout*tilco_modesw_sz.gds does not exist*"
rejects split_rejects_unknown_corner {
    split::header fast [file join $folder header_fast.spice]
} "*no corner fast*"

# The met3 share of two straps drawn by tests/cases/strap.tcl, found as the
# tool finds it (base minus the met3 variant, whose met3 is 0.001 ohm/sq),
# against a hand figure from the Magic tech values of the kit: met3 0.047
# ohm/sq, met2 0.125 ohm/sq and via2 3.41 ohm per cut. Each strap is 2 um
# wide and 40 um long, port a is labelled in a 2 um square at its free end
# (label point x = 1 um) and a via2 area centred at x = 39 um takes the
# current down to the switch, so 38 um of met3 carry it.
#
# met3 strap: 38 / 2 = 19 squares, 19 * (0.047 - 0.001) = 0.874 ohm.
#
# met2 and met3 track: per um of length met2 has r2 = 0.0625 ohm and met3
# r3 = 0.0235 ohm, in parallel rp = r2 * r3 / (r2 + r3) = 0.017078 ohm. The
# via2 areas are 0.28 by 1.95 um (one column of 5 cuts, 0.682 ohm) at 0.9 um
# pitch, g = 1 / (0.682 * 0.9) = 1.6292 S per um. The current enters and
# leaves the L = 36.9 um of track in met3 (x = 1 to 37.9 um), so it shares
# itself out over lambda = 1 / sqrt(g * (r2 + r3)) = 2.672 um at each end:
# R = rp * L + 2 * lambda * tanh(L / (2 * lambda)) * r3^2 / (r2 + r3)
#   = 0.63020 + 5.3431 * 0.0064215 = 0.66451 ohm,
# and the 1.1 um of met3 alone up to the via2 at x = 39 um add 0.02585 ohm,
# 0.69036 ohm in all. With r3 = 0.0005 ohm the same sum is 0.01888 ohm, so
# the share is 0.67148 ohm.
# Both shares must agree within 10 %.
proc strap_hand {r3} {
    set r2 [expr {0.125 / 2}]
    set length 36.9
    set g [expr {1.0 / (3.41 / 5 * 0.9)}]
    set lambda [expr {1.0 / sqrt($g * ($r2 + $r3))}]
    expr {$r2 * $r3 / ($r2 + $r3) * $length \
        + 2 * $lambda * tanh($length / (2 * $lambda)) * $r3 * $r3 / ($r2 + $r3) + 1.1 * $r3}
}
# The bus is bus 3 of tilco_mimbank_vco, 3.2 um of met3 40 um long, labelled
# over its first 1 um (label point x = 0.5 um) and drained by a via2 area
# centred at x = 39 um: 38.5 / 3.2 = 12.03 squares, 0.5534 ohm at 0.046 ohm
# per square.
set hand [dict create \
    strap_met3 [expr {19 * (0.047 - 0.001)}] \
    strap_bus [expr {(39 - 0.5) / 3.2 * (0.047 - 0.001)}] \
    strap_track [expr {[strap_hand 0.0235] - [strap_hand 0.0005]}]]

proc strap_draw {folder} {
    global env
    set text [bench::read_text split [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.tech] "Magic tech file"]
    foreach {name groups} {base {} met3 met3} {
        bench::write_text [file join $folder $name.tech] [split::variant $text $groups]
    }
    draw_cases $folder strap.tcl
    return [split::header tt [file join $folder header.spice]]
}

proc strap_resistance {cell header netlist folder} {
    set order [bench::subckt_ports split [bench::read_text split $netlist netlist] $cell]
    if {[lsort $order] ne {a b g s}} {
        error "the .subckt $cell has ports $order, not a, b, g and s"
    }
    set deck [join [list \
        "* resistance of $cell" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        "xdut $order $cell" \
        "vg g 0 1.8" \
        "vb b 0 0" \
        "vs s 0 0" \
        "ia 0 a 1e-3" \
        ".control" \
        "op" \
        "let r = v(a) / 1e-3" \
        "print r" \
        ".endc" \
        ".end" \
    ] \n]\n
    bench::printed split [bench::simulate split $deck $folder $cell] r resistance
}

set strap [file join $folder strap]
file mkdir $strap
if {[catch {strap_draw $strap} strap_header]} {
    set strap_header "error: $strap_header"
}

case split_strips_pins {
    if {[string match error:* $strap_header]} {
        error $strap_header
    }
    set stripped [split::strip_pins [file join $strap strap_met3.gds] [file join $strap strap_met3_nopin.gds]]
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    set code {
import sys
import klayout.db as db
for path in sys.argv[1:]:
    layout = db.Layout()
    layout.read(path)
    pins = sum(layout.top_cell().shapes(index).size() for index in layout.layer_indexes()
               if layout.get_info(index).datatype == 16)
    texts = sum(1 for index in layout.layer_indexes()
                for shape in layout.top_cell().shapes(index).each() if shape.is_text())
    print(pins, texts)
}
    exec $python -c $code [file join $strap strap_met3.gds] $stripped
} "4 4\n0 4"

foreach cell {strap_met3 strap_track strap_bus} {
    case split_matches_hand_$cell {
        if {[string match error:* $strap_header]} {
            error $strap_header
        }
        set stripped [split::strip_pins [file join $strap $cell.gds] [file join $strap $cell $cell.gds]]
        set figures {}
        foreach variant {base met3} {
            set place [file join $strap $cell $variant]
            set netlist [split::extract [file join $strap $variant.tech] $stripped $cell $place]
            dict set figures $variant [strap_resistance $cell $strap_header $netlist $place]
        }
        set share [expr {[dict get $figures base] - [dict get $figures met3]}]
        set estimate [dict get $hand $cell]
        if {abs($share - $estimate) > 0.1 * $estimate} {
            format "share %.4f ohm (%.4f - %.4f), hand %.4f ohm" $share \
                [dict get $figures base] [dict get $figures met3] $estimate
        } else {
            string cat ok
        }
    } ok
}
