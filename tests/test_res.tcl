source [file join [file dirname [info script]] lib.tcl]
source [file join $root benches res.tcl]
package require tilco

set cases [file join $root tests cases]
set build [expr {[info exists env(TILCO_BUILD)] ? $env(TILCO_BUILD) : [file join $root build]}]
set folder [file join $build tests res]
file delete -force $folder
file mkdir $folder

# larger and smaller of the two sides
case res_picks_p_larger {
    dict get [res::figures "res_p = 2.100000e+04\nres_n = 1.900000e+04\n"] res_ohm
} 21000.0
case res_picks_n_larger {
    dict get [res::figures "res_p = 1.900000e+04\nres_n = 2.100000e+04\n"] res_ohm
} 21000.0
case res_picks_n_smaller {
    dict get [res::figures "res_p = 2.100000e+04\nres_n = 1.900000e+04\n"] res_low_ohm
} 19000.0
case res_picks_p_smaller {
    dict get [res::figures "res_p = 1.900000e+04\nres_n = 2.100000e+04\n"] res_low_ohm
} 19000.0

# unreadable runs
rejects res_rejects_garbled_line {
    res::figures "res_p = 2.0e+0x\nres_n = 2.000000e+04\n"
} "*res_p is '2.0e+0x', not a positive resistance*"
rejects res_rejects_missing_line {
    res::figures "res_p = 2.000000e+04\n"
} "*res_n was printed 0 times*"
rejects res_rejects_missing_netlist {
    set env(SIGNOFF_HEADER) [file join $folder header.spice]
    set env(SIGNOFF_NETLIST) [file join $folder missing.spice]
    set env(SIGNOFF_DIR) $folder
    exec tclsh [file join $root benches res.tcl] tilco_biasnet_gate
} "*netlist*missing.spice does not exist*"

# The bench's figure for gate at tt, on its extracted netlist, against the
# kit's model worked by hand. The model puts a body of sheet * (l + 0.247) /
# weff and one head of rhead_ps / (weff + 0.1558) for both contacts in each
# segment; the body alone has tc1 0.514e-3 and tc2 0.122e-5 from 30 C.
# Hand calculation for w 0.69 (weff 0.689) and four segments of 9.49 um:
# body 325 * 9.737 / 0.689 = 4592.9 ohm, 4585.9 ohm at 27 C,
# head 345.83 / 0.8448 = 409.4 ohm, so 4 * 4995.3 = 19981 ohm.
case res_matches_model_gate {
    set params [tilco::resolve biasnet gate]
    set drawn [list [dict get $params w] [dict get $params l] [dict get $params segments]]
    if {$drawn ne {0.69 9.49 4}} {
        error "the netlist in tests/cases is drawn for w 0.69, l 9.49 and 4 segments, gate now resolves to $drawn"
    }
    set combined [file join $env(PDK_ROOT) sky130A libs.tech combined]
    set text [bench::read_text res [file join $combined continuous parameters_res_nom.spice] "model file"]
    if {![regexp {sw_sky130_fd_pr__res_high_po_rs = \{([0-9.]+)\+} $text -> sheet]} {
        error "no res_high_po sheet resistance in parameters_res_nom.spice"
    }
    set text [bench::read_text res [file join $combined continuous models_resistors.spice] "model file"]
    if {![regexp {rhead_ps = ([0-9.]+)} $text -> head]} {
        error "no rhead_ps in models_resistors.spice"
    }
    set delta [expr {27 - 30}]
    set body [expr {$sheet * (9.49 + 0.247) / 0.689 * (1 + 0.514e-3 * $delta + 0.122e-5 * $delta * $delta)}]
    set estimate [expr {4 * ($body + $head / (0.689 + 0.1558))}]

    set header [file join $folder header.spice]
    set models [kit_section [file join $combined sky130.lib.spice] tt]
    set channel [open $header w]
    puts $channel [join [concat $models {".temp 27" ".param vdd=1.8"}] \n]
    close $channel
    set figures [res::measure tilco_biasnet_gate $header [file join $cases tilco_biasnet_gate.spice] $folder]

    set result ok
    foreach name {res_p_ohm res_n_ohm} {
        set value [dict get $figures $name]
        if {abs($value - $estimate) > 0.02 * $estimate} {
            set result [format "%s %.5g ohm, estimate %.5g ohm" $name $value $estimate]
        }
    }
    set result
} ok
