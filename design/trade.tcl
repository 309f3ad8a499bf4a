# usage: tclsh design/trade.tcl FOLDER
#
# The mode-switch trade of the tank: S_X and S_Y from the limits of the
# sweep, S_Z from the mid-band power against the capacitance left for C1
# and C2 at every corner, and the levers (the mid inductance and M, the
# link, switches in an isolated p-well). make trade runs it; CI does not.

source [file join [file dirname [file normalize [info script]]] resonance.tcl]
source [file join [file dirname [file normalize [info script]]] ronsweep.tcl]

namespace eval trade {
    variable sz_widths {200 300 400 500 600 800 1000 1200 1600}
    # the least width that tilco_modesw draws, 12 fingers of 5 um, whose
    # plates are just wider than met5's 1.6 um
    variable xy_floor 60
    variable mid_inductances {1.5 1.8 2.0 2.2}
    variable mutuals {0 0.45 0.9}
    variable links {
        {length 300 width 10 spacing 10}
        {length 300 width 20 spacing 10}
        {length 110 width 10 spacing 10}
    }

    # passes of sweep and sizing, each sizing the switches from the sweep
    # of the tank that the last pass chose
    variable passes 2
}

# Width in um at which a switch of the table's kind reaches r ohm a device
# at a corner, on-resistance at the tank's level.
proc trade::width_for {table corner r kind} {
    set width 100.0
    for {set step 0} {$step < 8} {incr step} {
        set width [expr {[dict get [resonance::switch_per_um $table $corner $width $kind] ron_tank_ohm_um] / $r}]
    }
    return $width
}

proc trade::ron {table corner width kind} {
    return [expr {[dict get [resonance::switch_per_um $table $corner $width $kind] ron_tank_ohm_um] / $width}]
}

# The least scaled capacitance left for C1 and C2 over the corners, or the
# design's error.
proc trade::evaluate {table targets widths} {
    if {[catch {resonance::design $table $targets $widths} design]} {
        return [dict create error $design widths $widths]
    }
    set power [resonance::mid_power $table $targets $design]
    return [dict create design $design power $power c1 [dict get $design fixed c1] c2 [dict get $design fixed c2] \
        widths $widths]
}

# The crossing shift in percent of the mid mode at resistance r, the
# largest over the ports, interpolated in log r on the sweep's table.
proc trade::shift {sweep r} {
    set table [dict get $sweep table]
    set reference [lindex $table 0]
    set worst 0.0
    foreach low [lrange $table 0 end-1] high [lrange $table 1 end] {
        set r0 [dict get $low r_ohm]
        set r1 [dict get $high r_ohm]
        if {$r < $r0 || $r > $r1} continue
        set t [expr {log($r / $r0) / log($r1 / $r0)}]
        dict for {port figures} [dict get $low ports] {
            set base [dict get $reference ports $port crossing_hz]
            set other [dict get $high ports $port]
            if {[dict get $figures count] < 1 || [dict get $other count] < 1} {
                return nan
            }
            set f [expr {[dict get $figures crossing_hz] + $t * ([dict get $other crossing_hz] - [dict get $figures crossing_hz])}]
            set worst [expr {max($worst, abs($f / $base - 1) * 100)}]
        }
        return $worst
    }
    return nan
}

# The choice among evaluated rows: the least mid-band power whose C1 and C2
# stay at or above reserve and whose resistance stays within half the
# stability limit. With none, the row that leaves the most capacitance.
proc trade::choose {rows reserve} {
    set best {}
    foreach row $rows {
        if {[dict exists $row error] || ![dict get $row stable]} continue
        if {min([dict get $row c1], [dict get $row c2]) < $reserve} continue
        if {$best eq "" || [dict get $row power power_mw] < [dict get $best power power_mw]} {
            set best $row
        }
    }
    if {$best ne ""} {
        return [dict merge $best {within 1}]
    }
    foreach row $rows {
        if {[dict exists $row error]} continue
        if {$best eq "" || min([dict get $row c1], [dict get $row c2]) > min([dict get $best c1], [dict get $best c2])} {
            set best $row
        }
    }
    if {$best eq ""} {
        error "trade: no width of S_Z gives a tank"
    }
    return [dict merge $best {within 0}]
}

# The width of S_X or S_Y: the least that keeps its resistance at ss within
# the sizing limit and half the stability limit, capped where the capacitance
# left for the other band's capacitor falls below reserve. Returns {width
# limited_by}.
proc trade::size_xy {table targets widths switch sweep reserve kind} {
    variable xy_floor
    set limit [dict get $sweep sizing_limit_ohm]
    set half [expr {[dict get $sweep stability_limit_ohm] / 2.0}]
    set target [expr {min($limit, $half)}]
    set wanted [expr {$target == Inf ? $xy_floor : max($xy_floor, [width_for $table ss $target $kind])}]
    set width $wanted
    set name [expr {$switch eq "sx" ? "c2" : "c1"}]
    for {set step 0} {$step < 12} {incr step} {
        dict set widths $switch $width
        set row [evaluate $table $targets $widths]
        if {![dict exists $row error] && [dict get $row $name] >= $reserve} break
        set width [expr {max($xy_floor, $width * 0.7)}]
    }
    return [list $width [expr {$width < $wanted ? "capacitance" : "sweep"}]]
}

# one candidate of the mid inductance and M: sweep, size, repeat
proc trade::candidate {table targets folder reserve kinds {report 0}} {
    variable sz_widths
    variable passes
    set widths [resonance::widths $targets]
    set sweeps {}
    set rows {}
    for {set pass 0} {$pass < $passes} {incr pass} {
        set row [evaluate $table $targets $widths]
        if {[dict exists $row error]} {
            return [dict create error [dict get $row error] widths $widths]
        }
        set tank [resonance::tank $table $targets [dict get $row design]]
        foreach mode {low mid high} {
            dict set sweeps $mode [ronsweep::sweep $tank $mode [file join $folder pass$pass]]
        }
        lassign [size_xy $table $targets $widths sx [dict get $sweeps low] $reserve [dict get $kinds sx]] width_x by_x
        lassign [size_xy $table $targets $widths sy [dict get $sweeps high] $reserve [dict get $kinds sy]] width_y by_y
        dict set widths sx $width_x
        dict set widths sy $width_y

        set rows {}
        foreach width $sz_widths {
            dict set widths sz $width
            set row [evaluate $table $targets $widths]
            set r [ron $table tt $width [dict get $kinds sz]]
            dict set row r_tt $r
            dict set row r_ss [ron $table ss $width [dict get $kinds sz]]
            dict set row stable [expr {[dict get $sweeps mid stability_limit_ohm] >= 2 * [dict get $row r_ss]}]
            dict set row shift [shift [dict get $sweeps mid] $r]
            lappend rows $row
        }
        set chosen [choose $rows $reserve]
        set widths [dict get $chosen widths]
    }

    # the sweep of the tank that was chosen, for the report
    set final {}
    foreach mode [expr {$report ? {low mid high} : {}}] {
        dict set final $mode [ronsweep::sweep [resonance::tank $table $targets [dict get $chosen design]] $mode \
            [file join $folder final]]
    }
    return [dict create rows $rows chosen $chosen sweeps $sweeps final $final limited [dict create sx $by_x sy $by_y]]
}

proc trade::number {value {format %.1f}} {
    if {![string is double -strict $value] || [string is alpha $value]} {
        return -
    }
    return [format $format $value]
}

proc trade::row_text {row} {
    set widths [dict get $row widths]
    set text [format "%6.0f %6.0f %6.0f" [dict get $widths sz] [dict get $widths sx] [dict get $widths sy]]
    if {[dict exists $row error]} {
        return "$text  no tank: [dict get $row error]"
    }
    set power [dict get $row power]
    append text [format " %7s %7s %7.3f %6.1f %7.3f %7s %8.1f %8.1f %7.1f %7.2f" \
        [number [dict get $row r_tt] %.3f] [number [dict get $row r_ss] %.3f] [dict get $power p_sz_mw] \
        [expr {100 * [dict get $power conductance sz] / (1.0 / [dict get $power tank_ohm])}] \
        [dict get $power p_link_mw] [number [dict get $row shift] %.2f] [dict get $row c1] [dict get $row c2] \
        [dict get $power tank_ohm] [dict get $power power_mw]]
    if {[dict exists $row stable]} {
        append text [format " %6s" [expr {[dict get $row stable] ? "yes" : "no"}]]
    }
    if {[dict exists $row within]} {
        append text [format " %6s" [expr {[dict get $row within] ? "yes" : "no"}]]
    }
    return $text
}

proc trade::heading {} {
    return [format "%6s %6s %6s %7s %7s %7s %6s %7s %7s %8s %8s %7s %7s %6s %6s" w_sz w_sx w_sy r_tt r_ss p_sz share p_link \
        shift_% c1_ff c2_ff tank power stable chosen]
}

proc trade::main {arguments} {
    variable mid_inductances
    variable mutuals
    variable links
    if {[llength $arguments] != 1} {
        error "usage: tclsh design/trade.tcl FOLDER"
    }
    set folder [lindex $arguments 0]
    file delete -force $folder
    file mkdir $folder
    set targets [resonance::targets]
    set table [resonance::table]
    set reserve [dict get $targets reserve_ff]
    set kinds [dict get $targets switch_kind]
    set lines [list "run: [dict get $table run]" "reserve: $reserve fF left for C1 and C2 at every corner" ""]

    # the chosen mid inductance and M, with the S_Z table
    set result [candidate $table $targets [file join $folder chosen] $reserve $kinds 1]
    if {[dict exists $result error]} {
        error "trade: the chosen targets give no tank: [dict get $result error]"
    }
    lappend lines [format "mid inductance %.2f nH, M %.2f nH" [dict get $targets mid_l_nh] [dict get $targets m_nh]]
    foreach mode {low mid high} switch {sx sz sy} {
        set sweep [dict get $result sweeps $mode]
        set limits {}
        foreach limit {stability sizing} {
            lappend limits [expr {[dict get $sweep $limit] eq "none" ? "no limit up to 100 kohm"
                : "[number [dict get $sweep ${limit}_limit_ohm] %.4g] ohm a device"}]
        }
        lappend lines [format "  %s sweep: stability %s, sizing %s" $switch {*}$limits]
    }
    lappend lines "  S_X sized by the [dict get $result limited sx], S_Y by the [dict get $result limited sy]" [heading]
    foreach row [dict get $result rows] {
        lappend lines [row_text $row]
    }
    set chosen [dict get $result chosen]
    lappend lines "chosen: [row_text $chosen][expr {[dict get $chosen within] ? {} : {  (no width keeps the reserve)}}]" ""

    # the sweep of the chosen tank
    lappend lines "sweep of the chosen tank, resistance per device"
    foreach mode {low mid high} {
        lappend lines {*}[ronsweep::report [dict get $result final $mode]]
    }
    lappend lines ""
    puts [join $lines \n]

    # levers: the mid inductance and M
    lappend lines "lever: mid inductance and M, each with its own sizing" [concat [format "%5s %5s" l_mid m] [heading]]
    foreach mid $mid_inductances {
        foreach m $mutuals {
            set variant [dict merge $targets [dict create mid_l_nh $mid m_nh $m]]
            set result [candidate $table $variant [file join $folder lever_${mid}_$m] $reserve $kinds]
            if {[dict exists $result error]} {
                lappend lines [format "%5.2f %5.2f  no tank: %s" $mid $m [dict get $result error]]
            } else {
                lappend lines [format "%5.2f %5.2f %s" $mid $m [row_text [dict get $result chosen]]]
            }
            puts [lindex $lines end]
        }
    }

    # levers: the link
    lappend lines "" "lever: the S_Z link at the chosen sizes" [concat [format "%-30s" link] [heading]]
    foreach link $links {
        set variant [dict merge $targets [dict create link $link]]
        set row [evaluate $table $variant [dict get $chosen widths]]
        dict set row r_tt [dict get $chosen r_tt]
        dict set row r_ss [dict get $chosen r_ss]
        dict set row shift nan
        lappend lines [format "%-30s %s" $link [row_text $row]]
    }

    # levers: switches in an isolated p-well, where the table holds them
    lappend lines "" "lever: switches on the substrate or in an isolated p-well over deep n-well" [concat [format "%-14s" switches] [heading]]
    if {[catch {resonance::switch_per_um $table tt 400 isolated}]} {
        lappend lines "  the parasitic table holds no isolated switch"
    } else {
        foreach {name over} {{all plain} {sz plain sx plain sy plain} {S_Z isolated} {sz isolated sx plain sy plain}
                {all isolated} {sz isolated sx isolated sy isolated}} {
            set variant [dict merge $targets [dict create switch_kind [dict merge $kinds $over]]]
            set result [candidate $table $variant [file join $folder isolated_[string map {" " _} $name]] $reserve \
                [dict get $variant switch_kind]]
            if {[dict exists $result error]} {
                lappend lines [format "%-14s no tank: %s" $name [dict get $result error]]
            } else {
                lappend lines [format "%-14s %s" $name [row_text [dict get $result chosen]]]
            }
            puts [lindex $lines end]
        }
    }
    set text [join $lines \n]\n
    bench::write_text [file join $folder trade.txt] $text
    puts [join [lrange $lines [llength $lines]-8 end] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {trade::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
