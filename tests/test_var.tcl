source [file join [file dirname [info script]] lib.tcl]
source [file join $root benches var.tcl]
package require tilco

set cases [file join $root tests cases]
set build [expr {[info exists env(TILCO_BUILD)] ? $env(TILCO_BUILD) : [file join $root build]}]
set folder [file join $build tests var]
file delete -force $folder
file mkdir $folder

proc printed {c0 c09 c18 q0 q09 q18} {
    return "c_0v_ff = $c0\nq_0v = $q0\nc_0v9_ff = $c09\nq_0v9 = $q09\nc_1v8_ff = $c18\nq_1v8 = $q18\n"
}

# figures of one run
set figures [var::figures [printed 300 200 190 12 40 60]]
case var_ratio {dict get $figures ratio} [expr {300.0 / 190}]
case var_span {dict get $figures span_ff} 110.0
case var_least_q_first {dict get [var::figures [printed 300 200 190 12 40 60]] q_min} 12.0
case var_least_q_last {dict get [var::figures [printed 300 200 190 60 40 12]] q_min} 12.0
case var_least_q_middle {dict get [var::figures [printed 300 200 190 60 12 40]] q_min} 12.0

# unreadable runs
rejects var_rejects_garbled_line {var::figures [printed 300 2.0e+0x 190 12 40 60]} "*c_0v9_ff is '2.0e+0x', not a positive number*"
rejects var_rejects_missing_line {var::figures "c_0v_ff = 300\nq_0v = 12\n"} "*c_0v9_ff was printed 0 times*"
rejects var_rejects_repeated_line {var::figures "[printed 300 200 190 12 40 60]c_1v8_ff = 190\n"} "*c_1v8_ff was printed 2 times*"
rejects var_rejects_negative_q {var::figures [printed 300 200 190 12 -40 60]} "*q_0v9 is '-40', not a positive number*"
rejects var_rejects_other_cell {var::params tilco_mimbank_vco} "var: tilco_mimbank_vco is not a tilco_varactor cell"
rejects var_rejects_wrong_ports {
    var::deck tilco_varactor_hand 0.3 [file join $folder header.spice] [file join $cases tilco_mimbank_vco.spice]
} "*has no .subckt tilco_varactor_hand*"
rejects var_rejects_port_left_out {
    set path [file join $folder three_ports.spice]
    bench::write_text $path ".subckt tilco_varactor_hand p n vtune\n.ends\n"
    var::deck tilco_varactor_hand 0.3 [file join $folder header.spice] $path
} "var: the .subckt tilco_varactor_hand has ports p n vtune, not p n vtune b"
rejects var_rejects_missing_netlist {
    set env(SIGNOFF_HEADER) [file join $folder header.spice]
    set env(SIGNOFF_NETLIST) [file join $folder missing.spice]
    set env(SIGNOFF_DIR) $folder
    exec tclsh [file join $root benches var.tcl] tilco_varactor_vco
} "*netlist*missing.spice does not exist*"

# The bench on one finger a half at tt, against the kit's model by hand at
# 1 MHz, where the series resistance moves the figure by less than 1e-6.
# The gate charge of cap_var_lvt gives
#   C(V) = cmin + (cmax - cmin) / 2 * (1 + (tanh((V - vt1) / s1) + 0.9 tanh((V - vt2) / s2)) / 1.9)
# with V the gate less the well, plus 0.15 fF from gate to body.
# For w 2 and l 0.18 at tt (tox 42.65 A, so cx3 8.0965 fF/um2):
#   cmin = 0.5571 + 0.4775 * 0.18 + 0.2019 * 2 + 0.6529 * 2 * 0.162 + 8.0965 * 2 * 0.018 = 1.5498 fF
#   cmax = 0.6261 + 0.575 * 0.18 + 0.1712 * 2 + 8.0965 * 2 * 0.18 = 3.9867 fF
# At V = 0.3 V (gates at 0.3 V, vtune at 0 V) the two tanh give -0.15107 and
# 0.45836, so C = 2.9359 fF, 3.0859 fF a half and 1.5430 fF differential.
# At V = -1.5 V both tanh are -1, so C = cmin, 0.8499 fF differential.
proc var_hand {v} {
    global env
    set combined [file join $env(PDK_ROOT) sky130A libs.tech combined]
    set text [bench::read_text var [file join $combined corners tt nonfet.spice] "corner file"]
    if {![regexp {cnwvc_tox='([0-9.]+)\*([0-9.]+)'} $text -> tox scale]} {
        error "no cnwvc_tox in the tt corner"
    }
    foreach name {vt1 vt2} {
        if {![regexp "cnwvc_$name=(\[0-9.\]+)" $text -> $name]} {
            error "no cnwvc_$name in the tt corner"
        }
    }
    set model [bench::read_text var [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_pr spice \
        sky130_fd_pr__cap_var_lvt.model.spice] "model file"]
    foreach constant {cm0='5.571e-16 cm1='4.775e-16 cm2='2.019e-16 cm3='6.529e-16 cx0=6.261e-16 cx1='5.75e-16
            cx2='1.712e-16 cnwvc_slope1=0.21875 cnwvc_slope2=0.125 {c3 c0 b c='0.15e-15'}} {
        if {[string first $constant $model] < 0} {
            error "the model file no longer holds $constant"
        }
    }
    set w 2.0
    set l 0.18
    set cx3 [expr {8.854e-14 * 3.9 / ($tox * $scale) * 1e15}]
    set cmin [expr {0.5571 + 0.4775 * $l + 0.2019 * $w + 0.6529 * $w * ($l - 0.018) + $cx3 * $w * 0.018}]
    set cmax [expr {0.6261 + 0.575 * $l + 0.1712 * $w + $cx3 * $w * $l}]
    set slope [expr {tanh(($v - $vt1) / 0.21875) + 0.9 * tanh(($v - $vt2) / 0.125)}]
    set c [expr {$cmin + ($cmax - $cmin) / 2 * (1 + $slope / 1.9)}]
    return [expr {($c + 0.15) / 2}]
}

set header [file join $folder header.spice]
set combined [file join $env(PDK_ROOT) sky130A libs.tech combined]
set channel [open $header w]
puts $channel [join [concat [kit_section [file join $combined sky130.lib.spice] tt] {".temp 27" ".param vdd=1.8"}] \n]
close $channel

set var::frequency 1e6
set netlist [file join $cases var_pair.spice]
set run [bench::simulate var [var::deck tilco_varactor_hand 0.3 $header $netlist] $folder hand {singular matrix}]
set figures [var::figures $run]
foreach {name v expected} {c_0v_ff 0.3 1.5430 c_1v8_ff -1.5 0.8499} {
    case var_matches_hand_$name {
        set hand [var_hand $v]
        set value [dict get $figures $name]
        if {abs($hand - $expected) > 5e-4} {
            error [format "hand figure %.5f fF, not the %.4f fF worked out above" $hand $expected]
        }
        expr {abs($value - $hand) < 0.005 * $hand ? "ok" : [format "bench %.5f fF, hand %.5f fF" $value $hand]}
    } ok
}
