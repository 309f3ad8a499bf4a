source [file join [file dirname [info script]] lib.tcl]
source [file join $root benches levers.tcl]

set build [expr {[info exists env(TILCO_BUILD)] ? $env(TILCO_BUILD) : [file join $root build]}]
set folder [file join $build tests levers]
file delete -force $folder
file mkdir $folder

# the corner headers take signoff's resistor and capacitor corners
proc header_text {corner} {
    bench::read_text levers [levers::header $corner [file join $::folder header_$corner.spice]] header
}
case levers_header_ss {
    set text [header_text ss]
    list [regexp -all {parameters_res_high\.spice} $text] [regexp -all {parameters_cap_high\.spice} $text] \
        [regexp -all {res_high__cap_high\.spice} $text] [regexp -all {res_typical|_nom\.spice} $text] \
        [regexp -all -line {^\.temp 125$} $text]
} {1 1 1 0 1}
case levers_header_tt {
    set text [header_text tt]
    list [regexp -all {parameters_res_nom\.spice} $text] [regexp -all {res_typical__cap_typical\.spice} $text] \
        [regexp -all -line {^\.temp 27$} $text]
} {1 1 1}
rejects levers_header_unknown_corner {levers::header fast [file join $folder header_fast.spice]} \
    "levers: no corner fast (corners: tt, ss, ff)"
case levers_header_ff {
    set text [header_text ff]
    list [regexp -all {parameters_res_low\.spice} $text] [regexp -all {res_low__cap_low\.spice} $text] \
        [regexp -all -line {^\.temp -40$} $text]
} {1 1 1}
rejects levers_header_no_pdk {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
    set failed [catch {levers::header tt [file join $folder header_none.spice]} message]
    set env(PDK_ROOT) $saved
    if {$failed} {error $message}
} "levers: PDK_ROOT is not set"

# The lumped model of the plain set at tt against the spiral bench on the
# committed extraction of the same set (a second simulation): L at 1.6 GHz
# within 3 % and Q within 10 %, the model having no capacitance between turns.
set header [header_text tt]
if {[catch {
    set model [levers::measure [tilco::resolve spiral plain] 0 [file join $folder header_tt.spice] [file join $folder model]]
    set env(TILCO_BUILD) $build
    set extracted [spiral::measure tilco_spiral_plain [file join $folder header_tt.spice] \
        [file join $root tests cases tilco_spiral_plain.spice] [file join $folder extracted]]
} message]} {
    set model [dict create error $message]
    set extracted $model
}
proc figure {figures name} {
    if {[dict exists $figures error]} {
        error [dict get $figures error]
    }
    return [dict get $figures $name]
}
case levers_plain_l_matches_extraction {
    near [figure $model l_a_1g6_nh] [figure $extracted l_a_1g6_nh] 0.03
} ok
case levers_plain_q_matches_extraction {
    near [figure $model q_a_1g6] [figure $extracted q_a_1g6] 0.10
} ok

# a shield takes the substrate resistance away, so the plain set's Q at
# 1.6 GHz no longer moves with the resistivity
case levers_shield_ignores_resistivity {
    set params [tilco::resolve spiral plain]
    set values {}
    foreach rho {1e4 1e6} {
        set annotate::resistivity $rho
        lappend values [figure [levers::measure $params 1 [file join $folder header_tt.spice] [file join $folder rho_$rho]] q_a_1g6]
    }
    set annotate::resistivity 1e5
    expr {[lindex $values 0] == [lindex $values 1]}
} 1
