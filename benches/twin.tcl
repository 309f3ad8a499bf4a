# usage: tclsh benches/twin.tcl
#
# The proximity effect between a met5 wire and its met4 twin, across the
# thickness of a wide pair: the field of the pair's current lies outside it,
# and the longitudinal field and the current density follow from the
# diffusion equation in each metal and a linear field in the oxide between.
# Prints, at each band, the resistance of the pair and of each strip alone
# against DC, and the one-sided skin factor that the lumped model charges.

namespace eval twin {
    variable mu0 [expr {4e-7 * acos(-1)}]
    # thickness and sheet resistance of the layers, and their centre
    # heights, as doc/spiral_model.rst states them, in um and ohm
    variable met5 {thickness 1.26 sheet 0.0275 height 6.0011}
    variable met4 {thickness 0.845 sheet 0.046 height 4.4436}
    variable bands {1g6 1.6e9 2g6 2.6e9 3g9 3.9e9}
    variable points 400
}

# complex numbers as {re im}
proc twin::add {a b} {list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]}
proc twin::sub {a b} {list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]}
proc twin::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc twin::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc twin::abs2 {a} {expr {[lindex $a 0] ** 2 + [lindex $a 1] ** 2}}

proc twin::positive {what value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "twin: $what is '$value', not a positive number"
    }
    return $value
}

# The field in a metal of resistivity rho (ohm m) at depth z (m) from its
# lower face, for the field E and its slope D at that face:
# E(z) = cosh(kz) E + sinh(kz) / k D, with k = (1 + j) / delta.
proc twin::carry {rho frequency z e d} {
    variable mu0
    set delta [expr {sqrt($rho / (acos(-1) * $frequency * $mu0))}]
    set x [expr {$z / $delta}]
    set cosh [list [expr {cosh($x) * cos($x)}] [expr {sinh($x) * sin($x)}]]
    set sinh [list [expr {sinh($x) * cos($x)}] [expr {cosh($x) * sin($x)}]]
    set k [list [expr {1.0 / $delta}] [expr {1.0 / $delta}]]
    set field [add [mul $cosh $e] [mul [div $sinh $k] $d]]
    set slope [add [mul [mul $k $sinh] $e] [mul $cosh $d]]
    return [list $field $slope]
}

# The stack from the bottom up as {thickness_um resistivity_ohm_m}, a gap of
# oxide as {thickness_um {}}, carrying 1 A per m of width with the field of
# the current outside it. Returns the loss per square (ohm) and the current
# of each metal (A per m, complex).
proc twin::solve {layers frequency} {
    variable mu0
    variable points
    positive frequency $frequency
    if {![llength $layers]} {
        error "twin: no layers"
    }
    set omega [expr {2 * acos(-1) * $frequency}]
    # the slope of E at the lower face is j omega mu0 H with H = -1/2
    # below the stack and +1/2 above it
    set bottom [list 0.0 [expr {-$omega * $mu0 / 2}]]
    set top [list 0.0 [expr {$omega * $mu0 / 2}]]

    # E at the top is linear in E at the bottom: solve for the E that
    # gives the slope above the stack
    set ends {}
    foreach e {{0.0 0.0} {1.0 0.0}} {
        set state [list $e $bottom]
        foreach layer $layers {
            lassign $layer thickness rho
            set t [expr {[positive "a thickness" $thickness] * 1e-6}]
            if {$rho eq ""} {
                set state [list [add [lindex $state 0] [mul [list $t 0.0] [lindex $state 1]]] [lindex $state 1]]
            } else {
                set state [carry [positive "a resistivity" $rho] $frequency $t {*}$state]
            }
        }
        lappend ends [lindex $state 1]
    }
    lassign $ends zero one
    set start [div [sub $top $zero] [sub $one $zero]]

    # loss and current by Simpson's rule in each metal
    set loss 0.0
    set currents {}
    set state [list $start $bottom]
    foreach layer $layers {
        lassign $layer thickness rho
        set t [expr {$thickness * 1e-6}]
        if {$rho eq ""} {
            set state [list [add [lindex $state 0] [mul [list $t 0.0] [lindex $state 1]]] [lindex $state 1]]
            continue
        }
        set power 0.0
        set current {0.0 0.0}
        for {set i 0} {$i <= $points} {incr i} {
            set weight [expr {$i == 0 || $i == $points ? 1 : ($i % 2 ? 4 : 2)}]
            set field [lindex [carry $rho $frequency [expr {$t * $i / $points}] {*}$state] 0]
            set power [expr {$power + $weight * [abs2 $field]}]
            set current [add $current [mul [list $weight 0.0] $field]]
        }
        set step [expr {$t / $points / 3.0 / $rho}]
        set loss [expr {$loss + $power * $step}]
        lappend currents [mul [list $step 0.0] $current]
        set state [carry $rho $frequency $t {*}$state]
    }
    return [list $loss $currents]
}

proc twin::resistivity {layer} {
    return [expr {[dict get $layer sheet] * [dict get $layer thickness] * 1e-6}]
}

# the one-sided factor of the model (inductance::skin_factor)
proc twin::one_sided {layer frequency} {
    variable mu0
    set rho [resistivity $layer]
    set delta [expr {1e6 * sqrt($rho / (acos(-1) * $frequency * $mu0))}]
    set x [expr {[dict get $layer thickness] / $delta}]
    return [expr {$x / (1 - exp(-$x))}]
}

# the figures of every band
proc twin::figures {} {
    variable met5
    variable met4
    variable bands
    set gap [expr {[dict get $met5 height] - [dict get $met4 height] \
        - ([dict get $met5 thickness] + [dict get $met4 thickness]) / 2}]
    set pair [list [list [dict get $met4 thickness] [resistivity $met4]] [list $gap {}] \
        [list [dict get $met5 thickness] [resistivity $met5]]]
    set dc5 [dict get $met5 sheet]
    set dc4 [dict get $met4 sheet]
    set dc [expr {1.0 / (1.0 / $dc5 + 1.0 / $dc4)}]
    set result {}
    foreach {tag frequency} $bands {
        lassign [solve $pair $frequency] loss currents
        set alone5 [expr {[lindex [solve [list [lindex $pair 2]] $frequency] 0] / $dc5}]
        set alone4 [expr {[lindex [solve [list [lindex $pair 0]] $frequency] 0] / $dc4}]
        # the strips alone in parallel, each with its own loss ratio
        set apart [expr {1.0 / (1.0 / ($dc5 * $alone5) + 1.0 / ($dc4 * $alone4)) / $dc}]
        set model [expr {1.0 / (1.0 / ($dc5 * [one_sided $met5 $frequency]) + 1.0 / ($dc4 * [one_sided $met4 $frequency])) / $dc}]
        dict set result $tag [dict create pair [expr {$loss / $dc}] apart $apart model $model \
            share5 [expr {sqrt([abs2 [lindex $currents 1]])}] share4 [expr {sqrt([abs2 [lindex $currents 0]])}] \
            penalty [expr {$loss / $dc / $apart - 1}]]
    }
    return $result
}

# the band where the pair loses most against its strips alone
proc twin::worst {figures} {
    set worst {}
    dict for {tag values} $figures {
        if {$worst eq "" || [dict get $values penalty] > [dict get $figures $worst penalty]} {
            set worst $tag
        }
    }
    return $worst
}

proc twin::main {} {
    set figures [figures]
    puts "band  pair/dc  apart/dc  model/dc  met5 share  met4 share  proximity"
    dict for {tag values} $figures {
        puts [format "%-4s  %7.4f  %8.4f  %8.4f  %10.3f  %10.3f  %+8.2f %%" $tag [dict get $values pair] \
            [dict get $values apart] [dict get $values model] [dict get $values share5] [dict get $values share4] \
            [expr {100 * [dict get $values penalty]}]]
    }
    puts "largest proximity loss at [worst $figures]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {twin::main} message]} {
        puts stderr $message
        exit 1
    }
}
