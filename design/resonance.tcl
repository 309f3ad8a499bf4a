# usage: tclsh design/resonance.tcl FOLDER
#
# Solves the three resonance equations of the triple-mode paper (section
# II.A) for the port matrix of the spiral and the fixed capacitors C1 and C2,
# and writes FOLDER/tank.tcl, FOLDER/matrix.tcl, FOLDER/prediction.tcl and
# the report FOLDER/resonance.txt. Frequencies are in GHz, inductances in nH
# and capacitances in fF, every value differential.

source [file join [file dirname [file dirname [file normalize [info script]]]] benches bench.tcl]
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require tilco

namespace eval resonance {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {tt ss ff}
    variable pi [expr {acos(-1)}]

    # band of each mode at which the measured matrix of a drawn spiral is
    # read, and its figures
    variable tags {low 1g6 mid 2g6 high 3g9}

    # steps of the scan for the matrix and of the bisection that follows
    variable scan_steps 400
    variable bisections 80
}

# input files

proc resonance::read_dict {path what keys} {
    if {![file isfile $path]} {
        error "resonance: the $what $path does not exist"
    }
    if {[catch {namespace eval ::resonance::file [list source $path]} value]} {
        catch {namespace delete ::resonance::file}
        error "resonance: the $what $path cannot be read: $value"
    }
    catch {namespace delete ::resonance::file}
    if {[catch {dict size $value}]} {
        error "resonance: the $what $path does not return a dictionary"
    }
    foreach key $keys {
        if {![dict exists $value {*}$key]} {
            error "resonance: the $what $path has no [join $key /]"
        }
    }
    return $value
}

proc resonance::targets {{path {}}} {
    variable root
    if {$path eq ""} {
        set path [file join $root design targets.tcl]
    }
    set targets [read_dict $path targets {bands range_pct margin_pct mid_l_nh m_nh banks varactors cores
        core_count link switches {switch_kind sz} {switch_kind sx} {switch_kind sy} reserve_ff amplitude_v power_mw
        tank_ohm mid_q_tt branch_q}]
    foreach band {low mid high} {
        foreach key {window centre} {
            if {![dict exists $targets bands $band $key]} {
                error "resonance: the targets give band $band no $key"
            }
        }
    }
    foreach key {range_pct margin_pct mid_l_nh amplitude_v power_mw tank_ohm mid_q_tt} {
        positive "target $key" [dict get $targets $key]
    }
    number "target m_nh" [dict get $targets m_nh]
    return $targets
}

proc resonance::table {{path {}}} {
    variable root
    variable corners
    if {$path eq ""} {
        set path [file join $root design parasitics.tcl]
    }
    set table [read_dict $path "parasitic table" {run loads parts}]
    foreach part {bank_a bank_b var_a var_b core_a core_b route mim spiral} {
        foreach corner $corners {
            if {![dict exists $table parts $part $corner]} {
                error "resonance: the parasitic table has no $part at $corner"
            }
            dict for {name value} [dict get $table parts $part $corner] {
                number "$part $name at $corner" $value
            }
        }
    }
    return $table
}

proc resonance::number {what value} {
    if {![string is double -strict $value]} {
        error "resonance: $what is '$value', not a number"
    }
    return $value
}

proc resonance::positive {what value} {
    if {[number $what $value] <= 0} {
        error "resonance: $what is $value, not positive"
    }
    return $value
}

proc resonance::part {table part corner name} {
    if {![dict exists $table parts $part $corner $name]} {
        error "resonance: the parasitic table has no $name of $part at $corner"
    }
    return [dict get $table parts $part $corner $name]
}

# modal inductances

proc resonance::modes {l_aa l_bb m} {
    set low [expr {$l_aa - $m * $m / $l_bb}]
    set high [expr {$l_bb - $m * $m / $l_aa}]
    set mid [expr {($l_aa * $l_bb - $m * $m) / ($l_aa + $l_bb - 2.0 * $m)}]
    return [dict create low $low mid $mid high $high]
}

# L_BB that gives the mid mode mid_l for L_AA and M
proc resonance::l_bb_for {l_aa m mid_l} {
    return [expr {($m * $m + $mid_l * ($l_aa - 2.0 * $m)) / ($l_aa - $mid_l)}]
}

# Resonance in GHz of a port with inductance l (nH) and capacitance c (fF).
proc resonance::frequency {l c} {
    variable pi
    if {$l <= 0 || $c <= 0} {
        return 0.0
    }
    return [expr {1.0 / (2 * $pi * sqrt($l * 1e-9 * $c * 1e-15)) / 1e9}]
}

# The mid mode: both ports joined through the S_Z links of loop inductance
# link (nH), the in-phase root of det(inverse(L) + G_link - w^2 C) = 0.
proc resonance::mid_frequency {l_aa l_bb m c_a c_b link} {
    variable pi
    if {$c_a <= 0 || $c_b <= 0} {
        return 0.0
    }
    set det [expr {($l_aa * $l_bb - $m * $m) * 1e-18}]
    set g11 [expr {$l_bb * 1e-9 / $det}]
    set g22 [expr {$l_aa * 1e-9 / $det}]
    set g12 [expr {-$m * 1e-9 / $det}]
    set ca [expr {$c_a * 1e-15}]
    set cb [expr {$c_b * 1e-15}]
    if {$link <= 0} {
        set x [expr {($g11 + $g22 + 2 * $g12) / ($ca + $cb)}]
    } else {
        set gl [expr {1.0 / ($link * 1e-9)}]
        set k11 [expr {$g11 + $gl}]
        set k22 [expr {$g22 + $gl}]
        set k12 [expr {$g12 - $gl}]
        set sum [expr {$k11 * $cb + $k22 * $ca}]
        set disc [expr {$sum * $sum - 4 * $ca * $cb * ($k11 * $k22 - $k12 * $k12)}]
        set x [expr {($sum - sqrt(max(0.0, $disc))) / (2 * $ca * $cb)}]
    }
    if {$x <= 0} {
        return 0.0
    }
    return [expr {sqrt($x) / (2 * $pi) / 1e9}]
}

# parasitics

# Figures per um of a mode switch of width w at a corner, interpolated in
# log width between the recorded sets of its kind and held beyond them. The
# plain sets are the parts switch_SET and those in an isolated p-well the
# parts isolated_SET.
proc resonance::switch_per_um {table corner width {kind plain}} {
    set prefix [dict get {plain switch isolated isolated} $kind]
    set points {}
    dict for {part corners} [dict get $table parts] {
        if {[string match ${prefix}_* $part] && [dict exists $corners $corner]} {
            lappend points [dict get $corners $corner]
        }
    }
    if {[llength $points] == 0} {
        error "resonance: the parasitic table holds no $kind mode switch at $corner"
    }
    set points [lsort -real -index 1 [lmap point $points {list $point [dict get $point w_um]}]]
    set points [lmap point $points {lindex $point 0}]
    set first [lindex $points 0]
    set last [lindex $points end]
    if {$width <= [dict get $first w_um]} {
        return $first
    }
    if {$width >= [dict get $last w_um]} {
        return $last
    }
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        set w0 [dict get $low w_um]
        set w1 [dict get $high w_um]
        if {$width >= $w0 && $width <= $w1} {
            set t [expr {log(double($width) / $w0) / log(double($w1) / $w0)}]
            set result [dict create w_um $width]
            foreach key {ron_ohm_um ron_tank_ohm_um coff_ff_per_um con_ff_per_um} {
                dict set result $key [expr {[dict get $low $key] + $t * ([dict get $high $key] - [dict get $low $key])}]
            }
            return $result
        }
    }
}

# the drawn width of each mode switch, from its tilco_modesw set
proc resonance::widths {targets} {
    set widths {}
    foreach switch {sz sx sy} {
        if {![dict exists $targets switches $switch]} {
            error "resonance: the targets name no set for switch $switch"
        }
        dict set widths $switch [dict get [tilco::resolve modesw [dict get $targets switches $switch]] w]
    }
    return $widths
}

# The differential capacitance in fF of one load at a corner. code is the
# bank code and vtune 0 or 1.8. A terminal capacitance on each tank node
# counts half between the nodes.
proc resonance::load {table targets widths load corner code vtune} {
    switch -regexp -matchvar match -- $load {
        {^bank_([ab])$} {
            set part bank_[lindex $match 1]
            set c0 [part $table $part $corner c0_ff]
            set c15 [part $table $part $corner c15_ff]
            return [expr {$c0 + $code * ($c15 - $c0) / 15.0}]
        }
        {^var_([ab])$} {
            set part var_[lindex $match 1]
            set name [expr {$vtune == 0 ? "c_0v_ff" : "c_1v8_ff"}]
            return [part $table $part $corner $name]
        }
        {^core_([ab])$} {
            return [expr {[dict get $targets core_count] * [part $table core_[lindex $match 1] $corner c_ff]}]
        }
        {^(s[xyz])_(on|off)$} {
            lassign [lrange $match 1 2] switch state
            set width [dict get $widths $switch]
            set figures [switch_per_um $table $corner $width [dict get $targets switch_kind $switch]]
            if {$state eq "off"} {
                return [expr {[dict get $figures coff_ff_per_um] * $width / 2.0}]
            }
            # an S_Z that is on joins the ports, and half of each device
            # counts on each
            set share [expr {$switch eq "sz" ? 4.0 : 2.0}]
            return [expr {[dict get $figures con_ff_per_um] * $width / $share}]
        }
        {^link$} {
            set per_um [expr {[part $table route $corner c_af_per_um] * [link_width_scale $table $targets $corner capacitance]}]
            return [expr {$per_um * [dict get $targets link length] / 1000.0 / 2.0}]
        }
        {^spiral_([ab])$} {
            return [part $table spiral $corner c_[lindex $match 1]_ff]
        }
    }
    error "resonance: the parasitic table names an unknown load '$load'"
}

# Total parasitic capacitance on a port in a mode, and its parts. A drawn
# spiral's measured matrix holds its own capacitance, so spiral 0 leaves it
# out.
proc resonance::parasitic {table targets widths mode port corner code vtune {spiral 1}} {
    if {![dict exists $table loads $mode $port]} {
        error "resonance: the parasitic table lists no loads on port $port in mode $mode"
    }
    set total 0.0
    set parts {}
    foreach load [dict get $table loads $mode $port] {
        if {!$spiral && [string match spiral_* $load]} continue
        set value [load $table $targets $widths $load $corner $code $vtune]
        dict set parts $load $value
        set total [expr {$total + $value}]
    }
    return [list $total $parts]
}

# the vtune end with the least and the most capacitance
proc resonance::vtune_ends {table corner} {
    set low [part $table var_a $corner c_1v8_ff]
    set high [part $table var_a $corner c_0v_ff]
    return [expr {$low <= $high ? {1.8 0} : {0 1.8}}]
}

# requirements

# The frequency that the top of a band's range must reach at a corner: the
# design point above the centre at tt, the window's edge and the margin at
# the other corners. bottom gives the same for the bottom.
proc resonance::required {targets band corner {end top}} {
    set centre [dict get $targets bands $band centre]
    lassign [dict get $targets bands $band window] low high
    set range [expr {[dict get $targets range_pct] / 100.0}]
    set margin [expr {[dict get $targets margin_pct] / 100.0}]
    if {$end eq "top"} {
        return [expr {$corner eq "tt" ? $centre * (1 + $range) : $high * (1 + $margin)}]
    }
    return [expr {$corner eq "tt" ? $centre * (1 - $range) : $low * (1 - $margin)}]
}

# Capacitance in fF that a port of inductance l (nH) may hold to resonate at
# f (GHz).
proc resonance::capacitance_for {l f} {
    variable pi
    return [expr {1.0 / ((2 * $pi * $f * 1e9) ** 2 * $l * 1e-9) * 1e15}]
}

# The MIM corner of a fixed capacitor drawn at its tt value.
proc resonance::mim_scale {table corner} {
    return [expr {[part $table mim $corner unit_high_ff] / [part $table mim tt unit_high_ff]}]
}

# Worst corner of a dictionary corner -> value: the least value, the first
# corner on a tie.
proc resonance::least {values} {
    set worst {}
    dict for {corner value} $values {
        if {$worst eq "" || $value < [dict get $values $worst]} {
            set worst $corner
        }
    }
    if {$worst eq ""} {
        error "resonance: no corner to pick from"
    }
    return $worst
}

# The capacitance left for a band's fixed capacitor at the top of its range
# at each corner, with the matrix of the corner: what the port may hold less
# its parasitics at code 0 and the vtune end of least capacitance. Returns
# corner -> {left scaled}, scaled being left referred to the tt value of the
# MIM. The low band leaves C1 and the high band C2.
proc resonance::left {table targets widths matrices band {spiral 1}} {
    variable corners
    set result {}
    set port [expr {$band eq "low" ? "a" : "b"}]
    foreach corner $corners {
        set modal [dict get $matrices $corner $band]
        set vtune [lindex [vtune_ends $table $corner] 0]
        lassign [parasitic $table $targets $widths $band $port $corner 0 $vtune $spiral] loads
        set need [capacitance_for $modal [required $targets $band $corner]]
        set left [expr {$need - $loads}]
        dict set result $corner [list $left [expr {$left / [mim_scale $table $corner]}]]
    }
    return $result
}

# the same matrix at every corner and band: corner -> band -> modal L
proc resonance::flat {l_aa l_bb m} {
    variable corners
    set result {}
    foreach corner $corners {
        dict set result $corner [modes $l_aa $l_bb $m]
        dict set result $corner matrix_mid [list $l_aa $l_bb $m]
    }
    return $result
}

# The fixed capacitors for a matrix: each the least scaled capacitance left
# over the corners, and the worst corner of each.
proc resonance::fixed {table targets widths matrices {spiral 1}} {
    set result {}
    foreach band {low high} name {c1 c2} {
        set scaled {}
        dict for {corner pair} [left $table $targets $widths $matrices $band $spiral] {
            dict set scaled $corner [lindex $pair 1]
        }
        set worst [least $scaled]
        dict set result $name [dict get $scaled $worst]
        dict set result ${name}_corner $worst
    }
    return $result
}

# The top of the mid range at a corner for fixed capacitors c1 and c2 (tt
# values), code 0 and the vtune end of least capacitance.
proc resonance::mid_top {table targets widths matrix corner c1 c2 link {spiral 1}} {
    return [f0 $table $targets $widths [flat {*}$matrix] mid $corner 0 [lindex [vtune_ends $table $corner] 0] \
        $c1 $c2 $link $spiral]
}

# The port matrix for the chosen mid inductance and M: L_AA is scanned
# upward from just above the mid inductance until the top of the mid range,
# with C1 and C2 taken from the low and high bands, first reaches its
# requirement at its worst corner, and then bisected.
proc resonance::solve {table targets widths link} {
    variable corners
    variable scan_steps
    variable bisections
    set mid_l [dict get $targets mid_l_nh]
    set m [dict get $targets m_nh]
    set lowest [expr {$mid_l * (1 + 1e-6)}]

    set residual [list apply {{table targets widths link mid_l m corners l_aa} {
        set l_bb [resonance::l_bb_for $l_aa $m $mid_l]
        if {$l_bb <= 0 || $l_aa * $l_bb <= $m * $m} {
            return {}
        }
        set matrices [resonance::flat $l_aa $l_bb $m]
        set fixed [resonance::fixed $table $targets $widths $matrices]
        set ratios {}
        foreach corner $corners {
            set top [resonance::mid_top $table $targets $widths [list $l_aa $l_bb $m] $corner \
                [dict get $fixed c1] [dict get $fixed c2] $link]
            dict set ratios $corner [expr {$top / [resonance::required $targets mid $corner] - 1}]
        }
        return [dict get $ratios [resonance::least $ratios]]
    }} $table $targets $widths $link $mid_l $m $corners]

    set previous {}
    set found {}
    for {set step 0} {$step <= $scan_steps} {incr step} {
        set l_aa [expr {$lowest * 100.0 ** (double($step) / $scan_steps)}]
        set value [{*}$residual $l_aa]
        if {$value eq ""} continue
        if {$previous ne "" && ([lindex $previous 1] > 0) != ($value > 0)} {
            set found [list [lindex $previous 0] $l_aa]
            break
        }
        set previous [list $l_aa $value]
    }
    if {$found eq ""} {
        error "resonance: no port matrix with a mid mode of $mid_l nH and M = $m nH places the mid band"
    }
    lassign $found low high
    set sign [expr {[{*}$residual $low] > 0}]
    for {set step 0} {$step < $bisections} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {([{*}$residual $middle] > 0) == $sign} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set l_aa [expr {($low + $high) / 2.0}]
    set l_bb [l_bb_for $l_aa $m $mid_l]
    return [list $l_aa $l_bb $m]
}

# f0 in GHz of a mode at a corner, code and vtune, for fixed capacitors c1
# and c2 (tt values) and the matrix corner -> band -> modal L and matrix
proc resonance::f0 {table targets widths matrices mode corner code vtune c1 c2 link {spiral 1}} {
    set scale [mim_scale $table $corner]
    set c1 [expr {max(0.0, $c1) * $scale}]
    set c2 [expr {max(0.0, $c2) * $scale}]
    switch -- $mode {
        low {
            lassign [parasitic $table $targets $widths low a $corner $code $vtune $spiral] load
            return [frequency [dict get $matrices $corner low] [expr {$c1 + $load}]]
        }
        high {
            lassign [parasitic $table $targets $widths high b $corner $code $vtune $spiral] load
            return [frequency [dict get $matrices $corner high] [expr {$c2 + $load}]]
        }
        mid {
            lassign [dict get $matrices $corner matrix_mid] l_aa l_bb m
            lassign [parasitic $table $targets $widths mid a $corner $code $vtune $spiral] load_a
            lassign [parasitic $table $targets $widths mid b $corner $code $vtune $spiral] load_b
            return [mid_frequency $l_aa $l_bb $m [expr {$c1 + $load_a}] [expr {$c2 + $load_b}] $link]
        }
    }
    error "resonance: no mode '$mode'"
}

# the measured matrix of a drawn spiral from the table: corner -> band ->
# modal L measured in the mode's own copy, and matrix_mid at the mid band
proc resonance::measured {table} {
    variable corners
    variable tags
    set result {}
    foreach corner $corners {
        dict for {band tag} $tags {
            dict set result $corner $band [part $table spiral $corner l_${band}_nh]
        }
        dict set result $corner matrix_mid [list [part $table spiral $corner l_aa_2g6_nh] \
            [part $table spiral $corner l_bb_2g6_nh] [part $table spiral $corner m_2g6_nh]]
    }
    return $result
}

# The bands of a drawn spiral: C1 and C2 (totals) that put the low and high
# modes at their centres at tt, and the mid mode that they then give.
proc resonance::drawn_bands {table targets} {
    set matrices [measured $table]
    set c1 [capacitance_for [dict get $matrices tt low] [dict get $targets bands low centre]]
    set c2 [capacitance_for [dict get $matrices tt high] [dict get $targets bands high centre]]
    set mid [frequency [dict get $matrices tt mid] [expr {$c1 + $c2}]]
    return [dict create c1_ff $c1 c2_ff $c2 mid_ghz $mid l_low_nh [dict get $matrices tt low] \
        l_mid_nh [dict get $matrices tt mid] l_high_nh [dict get $matrices tt high]]
}

# design

# A link of another width than the recorded route: its resistance scales
# with the squares, and its capacitance with Magic's met4 over met3, 84.03
# aF/um2 of area and 70.52 aF/um of fringe at each edge.
proc resonance::link_width_scale {table targets corner what} {
    set recorded [part $table route $corner width_um]
    set width [dict get $targets link width]
    if {$what eq "resistance"} {
        return [expr {double($recorded) / $width}]
    }
    return [expr {(84.03 * $width + 2 * 70.52) / (84.03 * $recorded + 2 * 70.52)}]
}

# The loop inductance in nH and the resistance of one line in ohm at a
# corner of an S_Z link, from the partial-inductance sum and the route's
# figures.
proc resonance::link_figures {table targets corner} {
    variable root
    if {![namespace exists ::link]} {
        uplevel #0 [list source [file join $root model link.tcl]]
    }
    set link [dict get $targets link]
    set figures [link::figures {*}$link]
    set r [expr {[part $table route $corner r_ohm_per_mm] * [dict get $link length] / 1000.0
        * [link_width_scale $table $targets $corner resistance]}]
    return [list [dict get $figures l_nh] $r]
}

proc resonance::design {table targets {widths {}}} {
    if {$widths eq ""} {
        set widths [widths $targets]
    }
    lassign [link_figures $table $targets tt] link link_r
    set matrix [solve $table $targets $widths $link]
    lassign $matrix l_aa l_bb m
    set matrices [flat $l_aa $l_bb $m]
    set fixed [fixed $table $targets $widths $matrices]

    return [dict create matrix $matrix modes [modes $l_aa $l_bb $m] widths $widths link_nh $link link_ohm $link_r \
        fixed $fixed matrices $matrices shortfalls [shortfalls $table $targets $widths $matrices]]
}

# every band and corner whose fixed capacitor would have to be negative:
# {band corner left}
proc resonance::shortfalls {table targets widths matrices {spiral 1}} {
    set result {}
    foreach band {low high} {
        dict for {corner pair} [left $table $targets $widths $matrices $band $spiral] {
            if {[lindex $pair 0] < 0} {
                lappend result [list $band $corner [lindex $pair 0]]
            }
        }
    }
    return $result
}

# the mid mode at a code and vtune end and the current through S_Z for a
# differential amplitude on port A: {f0 current_a}
proc resonance::mid_current {l_aa l_bb m c_a c_b link amplitude} {
    variable pi
    set f [mid_frequency $l_aa $l_bb $m $c_a $c_b $link]
    set w [expr {2 * $pi * $f * 1e9}]
    set det [expr {($l_aa * $l_bb - $m * $m) * 1e-18}]
    set g21 [expr {-$m * 1e-9 / $det}]
    set g22 [expr {$l_aa * 1e-9 / $det}]
    set cb [expr {$c_b * 1e-15}]
    # port B's voltage over port A's in the mode, from the second row of
    # (inverse(L) + G_link - w^2 C) V = 0
    if {$link <= 0} {
        set ratio 1.0
    } else {
        set gl [expr {1.0 / ($link * 1e-9)}]
        set ratio [expr {-($g21 - $gl) / ($g22 + $gl - $w * $w * $cb)}]
    }
    # The current into port B's side through the links, by the current law
    # at B: what its capacitance and the inductor draw.
    set current [expr {abs($amplitude * $ratio * ($w * $cb - $g22 / $w) - $amplitude * $g21 / $w)}]
    return [list $f $current]
}

# Mid-band losses at the code and vtune end of the highest power, code 15
# with the most varactor capacitance, at tt: the conductance of each part
# in S, the S_Z and link power in mW and the DC power that the tank asks for.
proc resonance::mid_power {table targets design} {
    variable pi
    lassign [dict get $design matrix] l_aa l_bb m
    set widths [dict get $design widths]
    set fixed [dict get $design fixed]
    set vtune [lindex [vtune_ends $table tt] 1]
    lassign [parasitic $table $targets $widths mid a tt 15 $vtune] load_a
    lassign [parasitic $table $targets $widths mid b tt 15 $vtune] load_b
    set c_a [expr {max(0.0, [dict get $fixed c1]) + $load_a}]
    set c_b [expr {max(0.0, [dict get $fixed c2]) + $load_b}]
    set amplitude [dict get $targets amplitude_v]
    lassign [mid_current $l_aa $l_bb $m $c_a $c_b [dict get $design link_nh] $amplitude] f current
    set w [expr {2 * $pi * $f * 1e9}]

    set parts [dict create spiral [expr {1.0 / ([dict get $targets mid_q_tt] * $w * [dict get $design modes mid] * 1e-9)}]]
    foreach port {a b} {
        set bank [load $table $targets $widths bank_$port tt 15 $vtune]
        dict set parts bank_$port [expr {$w * $bank * 1e-15 / [part $table bank_$port tt q15]}]
        set varactor [load $table $targets $widths var_$port tt 15 $vtune]
        dict set parts var_$port [expr {$w * $varactor * 1e-15 / [part $table var_$port tt q_min]}]
    }
    set ron [dict get [switch_per_um $table tt [dict get $widths sz] [dict get $targets switch_kind sz]] ron_tank_ohm_um]
    set r_sz [expr {$ron / [dict get $widths sz]}]
    set p_sz [expr {$current * $current * $r_sz * 1e3}]
    set p_link [expr {$current * $current * [dict get $design link_ohm] * 1e3}]
    dict set parts sz [expr {2 * $p_sz * 1e-3 / ($amplitude * $amplitude)}]
    dict set parts link [expr {2 * $p_link * 1e-3 / ($amplitude * $amplitude)}]
    set total 0.0
    dict for {name value} $parts {
        set total [expr {$total + $value}]
    }
    set tank [expr {1.0 / $total}]
    return [dict create f_ghz $f current_ma [expr {$current * 1e3}] r_sz_ohm $r_sz p_sz_mw $p_sz p_link_mw $p_link \
        conductance $parts tank_ohm $tank power_mw [expr {[dict get $targets power_mw] * [dict get $targets tank_ohm] / $tank}]]
}

# f0 of every mode, corner, vtune end and code: mode -> corner -> vtune ->
# sixteen values
proc resonance::prediction {table targets widths matrices c1 c2 link {spiral 1}} {
    variable corners
    set result {}
    foreach mode {low mid high} {
        foreach corner $corners {
            foreach vtune {0 1.8} {
                set values {}
                for {set code 0} {$code < 16} {incr code} {
                    lappend values [format %.5f [f0 $table $targets $widths $matrices $mode $corner $code $vtune $c1 $c2 $link $spiral]]
                }
                dict set result $mode $corner $vtune $values
            }
        }
    }
    return $result
}

# Cover of each band at each corner from a prediction: the top at code 0
# and the bottom at code 15 over both vtune ends, against the window edges
# with the margin. Returns band -> corner -> {top bottom top_ok bottom_ok}.
proc resonance::cover {targets prediction} {
    set result {}
    dict for {band corners} $prediction {
        lassign [dict get $targets bands $band window] low high
        set margin [expr {[dict get $targets margin_pct] / 100.0}]
        dict for {corner ends} $corners {
            set top 0.0
            set bottom 1e9
            dict for {vtune values} $ends {
                set top [expr {max($top, [lindex $values 0])}]
                set bottom [expr {min($bottom, [lindex $values end])}]
            }
            dict set result $band $corner [list $top $bottom [expr {$top >= $high * (1 + $margin)}] \
                [expr {$bottom <= $low * (1 - $margin)}]]
        }
    }
    return $result
}

# the tank for design/ronsweep.tcl and the generators: the star of the
# matrix, each branch's series resistance from the library's branch Q at
# 2.6 GHz, and the port totals of each mode at its centre (code 8, vtune at
# its middle point) at tt
proc resonance::tank {table targets design} {
    variable pi
    lassign [dict get $design matrix] l_aa l_bb m
    set widths [dict get $design widths]
    set fixed [dict get $design fixed]
    set w [expr {2 * $pi * 2.6e9}]
    set star [dict create l_a [expr {$l_aa - $m}] l_b [expr {$l_bb - $m}] l_v $m]
    set tank [dict create l_aa $l_aa l_bb $l_bb m $m]
    foreach branch {a b v} {
        set l [dict get $star l_$branch]
        dict set tank l_$branch $l
        dict set tank r_$branch [expr {$l > 0 ? $w * $l * 1e-9 / [dict get $targets branch_q $branch] : 0.0}]
    }
    foreach coupling {k_ab k_av k_bv} {
        dict set tank $coupling 0
    }
    dict set tank link [dict create l_nh [dict get $design link_nh] r_ohm [dict get $design link_ohm]]
    foreach mode {low mid high} {
        foreach port {a b} name {c1 c2} {
            set total 0.0
            foreach vtune {0 1.8} {
                lassign [parasitic $table $targets $widths $mode $port tt 8 $vtune] load
                set total [expr {$total + $load / 2.0}]
            }
            dict set tank modes $mode c_$port [format %.6g [expr {(max(0.0, [dict get $fixed $name]) + $total) / 1000.0}]]
        }
    }
    dict set tank c1_ff [dict get $fixed c1]
    dict set tank c2_ff [dict get $fixed c2]

    # the bank LSB that steps each band by lsb_pct at its centre, 2 df / f
    # of the port's total there
    foreach port {a b} mode {low high} {
        set total [expr {[dict get $tank modes $mode c_$port] * 1000.0}]
        dict set tank lsb_${port}_ff [expr {2 * [dict get $targets lsb_pct] / 100.0 * $total}]
    }
    dict set tank switches [dict get $targets switches]
    dict set tank widths $widths
    return $tank
}

proc resonance::write_dict {path comment value} {
    set lines [list "# $comment" "# generated by design/resonance.tcl from design/targets.tcl and design/parasitics.tcl" \
        "return \{"]
    dict for {key item} $value {
        lappend lines "    $key [list $item]"
    }
    lappend lines "\}"
    bench::write_text $path [join $lines \n]\n
}

# the report of a design, the table of capacitance left and the cover
proc resonance::report {table targets design prediction} {
    lassign [dict get $design matrix] l_aa l_bb m
    set lines [list "run: [dict get $table run]" \
        [format "target matrix: L_AA %.4f nH, L_BB %.4f nH, M %.4f nH" $l_aa $l_bb $m]]
    dict with design {
        lappend lines [format "modes: low %.4f, mid %.4f, high %.4f nH" [dict get $modes low] [dict get $modes mid] [dict get $modes high]] \
            [format "star: Ls_a %.4f, Ls_b %.4f, Ls_v %.4f nH" [expr {$l_aa - $m}] [expr {$l_bb - $m}] $m] \
            [format "link: %.4f nH, %.3f ohm a line at tt" $link_nh $link_ohm] \
            "switch widths (um): $widths" \
            [format "C1 %.1f fF (worst corner %s), C2 %.1f fF (worst corner %s)" [dict get $fixed c1] \
                [dict get $fixed c1_corner] [dict get $fixed c2] [dict get $fixed c2_corner]]
    }
    lappend lines "" "capacitance left at the top of each range (fF, at the corner and as the tt value of the MIM)"
    foreach band {low high} {
        dict for {corner pair} [left $table $targets [dict get $design widths] [dict get $design matrices] $band] {
            lappend lines [format "  %-4s %-2s %9.1f %9.1f" $band $corner {*}$pair]
        }
    }
    foreach shortfall [dict get $design shortfalls] {
        lassign $shortfall band corner value
        lappend lines [format "shortfall: band %s at %s, fixed capacitor %.1f fF" $band $corner $value]
    }
    lappend lines "" {*}[cover_lines $targets $prediction]
    return [join $lines \n]\n
}

# the cover of a prediction as report lines, with their heading
proc resonance::cover_lines {targets prediction} {
    set lines [list "cover (GHz): top at code 0, bottom at code 15, over both vtune ends"]
    dict for {band covers} [cover $targets $prediction] {
        dict for {corner values} $covers {
            lassign $values top bottom top_ok bottom_ok
            lappend lines [format "  %-4s %-2s top %.4f %s bottom %.4f %s" $band $corner $top \
                [expr {$top_ok ? "reached" : "short"}] $bottom [expr {$bottom_ok ? "reached" : "short"}]]
        }
    }
    return $lines
}

# C1 and C2 chosen for the drawn spiral's own modes, which hold its
# capacitance, so its loads are left out, and the prediction they give
proc resonance::drawn_fit {table targets design} {
    set matrices [measured $table]
    set own [fixed $table $targets [dict get $design widths] $matrices 0]
    dict set own prediction [prediction $table $targets [dict get $design widths] $matrices [dict get $own c1] \
        [dict get $own c2] [dict get $design link_nh] 0]
    return $own
}

proc resonance::main {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: tclsh design/resonance.tcl FOLDER"
    }
    set folder [lindex $arguments 0]
    file mkdir $folder
    set targets [targets]
    set table [table]
    set design [design $table $targets]
    set fixed [dict get $design fixed]
    set prediction [prediction $table $targets [dict get $design widths] [dict get $design matrices] \
        [dict get $fixed c1] [dict get $fixed c2] [dict get $design link_nh]]
    lassign [dict get $design matrix] l_aa l_bb m
    set tank [tank $table $targets $design]

    write_dict [file join $folder matrix.tcl] "port matrix of the vco spiral, nH, every band and corner" \
        [dict create l_aa_nh $l_aa l_bb_nh $l_bb m_nh $m low_nh [dict get $design modes low] \
            mid_nh [dict get $design modes mid] high_nh [dict get $design modes high] mid_q_tt [dict get $targets mid_q_tt]]
    write_dict [file join $folder tank.tcl] "tank of tilco_vco: matrix and star in nH, C1, C2 and LSB in fF at tt, port totals in pF" \
        $tank
    write_dict [file join $folder prediction.tcl] "f0 in GHz: mode, corner, vtune end, codes 0 to 15" $prediction

    set text [report $table $targets $design $prediction]
    append text "\n" [format "bank LSB for %.1f %% steps at the centres: port A %.2f fF (bank %s), port B %.2f fF (bank %s)" \
        [dict get $targets lsb_pct] [dict get $tank lsb_a_ff] [dict get $targets banks a] [dict get $tank lsb_b_ff] \
        [dict get $targets banks b]] "\n"
    set power [mid_power $table $targets $design]
    append text "\n" [format "mid band at code 15, tt: %.4f GHz, S_Z current %.2f mA, S_Z %.3f ohm a device, %.3f mW, links %.3f mW, tank %.1f ohm, power %.2f mW" \
        [dict get $power f_ghz] [dict get $power current_ma] [dict get $power r_sz_ohm] [dict get $power p_sz_mw] \
        [dict get $power p_link_mw] [dict get $power tank_ohm] [dict get $power power_mw]] "\n"
    set drawn [drawn_bands $table $targets]
    append text "\n" [format "drawn spiral (parasitic table): modes low %.4f, mid %.4f, high %.4f nH; C1 %.1f fF and C2 %.1f fF place the low and high bands, the mid mode is then at %.3f GHz" \
        [dict get $drawn l_low_nh] [dict get $drawn l_mid_nh] [dict get $drawn l_high_nh] [dict get $drawn c1_ff] \
        [dict get $drawn c2_ff] [dict get $drawn mid_ghz]] "\n"

    set own [drawn_fit $table $targets $design]
    append text "\n" [format "drawn spiral with C1 %.1f fF (worst corner %s) and C2 %.1f fF (worst corner %s) chosen for its own modes" \
        [dict get $own c1] [dict get $own c1_corner] [dict get $own c2] [dict get $own c2_corner]] "\n" \
        [join [cover_lines $targets [dict get $own prediction]] \n] "\n"
    bench::write_text [file join $folder resonance.txt] $text
    puts -nonewline $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {resonance::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
