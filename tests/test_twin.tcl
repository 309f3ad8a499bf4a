source [file join [file dirname [info script]] lib.tcl]
source [file join $root benches twin.tcl]

# A strip alone with its field on both faces has the loss ratio
# (x / 2) (sinh x + sin x) / (cosh x - cos x), x = t / delta. Met5 at
# 2.6 GHz: rho = 0.0275 * 1.26e-6 ohm m, delta = 1.7491 um, x = 0.72037.
case twin_strip_hand {
    set rho [expr {0.0275 * 1.26e-6}]
    set delta [expr {sqrt($rho / (acos(-1) * 2.6e9 * 4e-7 * acos(-1)))}]
    set x [expr {1.26e-6 / $delta}]
    set hand [expr {$x / 2 * (sinh($x) + sin($x)) / (cosh($x) - cos($x))}]
    near [expr {[lindex [twin::solve [list [list 1.26 $rho]] 2.6e9] 0] / 0.0275}] $hand 1e-6
} ok

# the pair carries the whole current, and at 1 MHz it divides as the sheet
# resistances do: met5 takes 0.046 / (0.046 + 0.0275)
set pair {{0.845 3.887e-8} {0.5045 {}} {1.26 3.465e-8}}
case twin_pair_current {
    lassign [twin::solve $pair 2.6e9] loss currents
    near [expr {sqrt([twin::abs2 [twin::add {*}$currents]])}] 1.0 1e-6
} ok
case twin_pair_dc_share {
    lassign [twin::solve $pair 1e6] loss currents
    near [expr {sqrt([twin::abs2 [lindex $currents 1]])}] [expr {0.046 / 0.0735}] 1e-3
} ok
case twin_pair_dc_loss {
    near [lindex [twin::solve $pair 1e6] 0] [expr {1.0 / (1.0 / 0.0275 + 1.0 / 0.046)}] 1e-3
} ok

# the proximity loss grows with frequency and stays below the model's charge
case twin_bands {
    set figures [twin::figures]
    expr {[dict get $figures 1g6 penalty] < [dict get $figures 2g6 penalty]
        && [dict get $figures 2g6 penalty] < [dict get $figures 3g9 penalty]
        && [dict get $figures 3g9 pair] < [dict get $figures 3g9 model]}
} 1
case twin_worst {twin::worst {1g6 {penalty 0.01} 2g6 {penalty 0.03}}} 2g6
case twin_worst_reversed {twin::worst {1g6 {penalty 0.03} 2g6 {penalty 0.01}}} 1g6

rejects twin_thickness_negative {twin::solve {{-1.26 3.465e-8}} 2.6e9} "twin: a thickness is '-1.26', not a positive number"
rejects twin_resistivity_garbled {twin::solve {{1.26 copper}} 2.6e9} "twin: a resistivity is 'copper', not a positive number"
rejects twin_frequency_zero {twin::solve $pair 0} "twin: frequency is '0', not a positive number"
rejects twin_no_layers {twin::solve {} 2.6e9} "twin: no layers"
