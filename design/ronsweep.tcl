# usage: tclsh design/ronsweep.tcl TANKFILE [FOLDER]

source [file join [file dirname [file dirname [file normalize [info script]]]] benches bench.tcl]

namespace eval ronsweep {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # the switch that is on and the driven ports of each mode, in band order
    variable modes {
        low  {switch sx ports {a}}
        mid  {switch sz ports {a b ab}}
        high {switch sy ports {b}}
    }

    # per device, 10 a decade from 0.1 ohm to 100 kohm
    variable grid {}
    for {set step 0} {$step <= 60} {incr step} {
        lappend grid [format %.6g [expr {0.1 * pow(10, $step / 10.0)}]]
    }
    variable steps 20

    # A step of 0.092 % keeps the crossing within 0.05 % even for a lossless
    # tank, whose phase jumps from +90 to -90 degrees between two points.
    variable start 0.5e9
    variable stop 8e9
    variable per_decade 2500

    # samples below this fraction of the largest |Z| carry no phase
    variable negligible 1e-6

    variable crossing_tolerance 0.005
    variable peak_tolerance 0.12
    variable paper 50.0

    variable keys {l_a l_b l_v k_ab k_av k_bv r_a r_b r_v}
}

# the tank dict returned by a Tcl file, checked
proc ronsweep::read_tank {path} {
    if {![file isfile $path]} {
        error "ronsweep: the tank file $path does not exist"
    }
    set child [interp create]
    set failed [catch {$child eval [list source $path]} tank]
    interp delete $child
    if {$failed} {
        error "ronsweep: cannot read the tank file $path: $tank"
    }
    return [check_tank $tank]
}

proc ronsweep::check_tank {tank} {
    variable keys
    variable modes
    if {[catch {dict size $tank}]} {
        error "ronsweep: the tank is not a dict"
    }
    set checked {}
    set items {}
    foreach key $keys {
        lappend items $key $key
    }
    lappend items link.l_nh {link l_nh} link.r_ohm {link r_ohm}
    foreach mode [dict keys $modes] {
        lappend items $mode.c_a [list modes $mode c_a] $mode.c_b [list modes $mode c_b]
    }
    foreach {name path} $items {
        if {[catch {dict get $tank {*}$path} value]} {
            error "ronsweep: the tank has no $name"
        }
        if {![string is double -strict $value] || $value ne [string trim $value]} {
            error "ronsweep: $name is '$value', not a number"
        }
        set value [expr {double($value)}]
        if {$value != $value || abs($value) == Inf} {
            error "ronsweep: $name is $value, not a finite number"
        }
        switch -glob -- $name {
            k_* {
                if {abs($value) >= 1} {
                    error "ronsweep: $name is $value, outside -1 to 1"
                }
            }
            default {
                if {$value < 0} {
                    error "ronsweep: $name is $value, below zero"
                }
            }
        }
        dict set checked {*}$path $value
    }

    # the couplings of one side must leave a passive inductance matrix
    set present {}
    foreach branch {a b v} {
        if {[dict get $checked l_$branch] > 0} {
            lappend present $branch
        }
    }
    foreach {first second} {a b a v b v} {
        if {$first ni $present || $second ni $present} {
            dict set checked k_$first$second 0.0
        }
    }
    lassign [lmap key {k_ab k_av k_bv} {dict get $checked $key}] ab av bv
    set determinant [expr {1 + 2 * $ab * $av * $bv - $ab ** 2 - $av ** 2 - $bv ** 2}]
    if {$determinant <= 0} {
        error "ronsweep: the couplings k_ab, k_av and k_bv give no passive inductance matrix"
    }
    return $checked
}

proc ronsweep::value {number} {
    return [format %.10g $number]
}

# An inductor in series with its resistor, or whichever of them is not zero,
# or a short. Returns the inductor's name, or nothing.
proc ronsweep::branch {lines name from to l_nh r_ohm} {
    upvar 1 $lines deck
    if {$l_nh > 0 && $r_ohm > 0} {
        lappend deck "l$name $from m$name [value [expr {$l_nh * 1e-9}]]" "r$name m$name $to [value $r_ohm]"
        return l$name
    } elseif {$l_nh > 0} {
        lappend deck "l$name $from $to [value [expr {$l_nh * 1e-9}]]"
        return l$name
    } elseif {$r_ohm > 0} {
        lappend deck "r$name $from $to [value $r_ohm]"
    } else {
        lappend deck "v$name $from $to 0"
    }
    return {}
}

# One copy of the tank with its switch and its drive, nodes ending in
# _copy. The inductors run from the ports towards the supply, so a positive
# k adds flux when both port currents flow to the supply.
proc ronsweep::copy {tank mode copy resistance} {
    variable modes
    set lines {}
    set capacitance [dict get $tank modes $mode]
    foreach side {p n} {
        set s ${side}_$copy
        set inductors {}
        dict set inductors a [branch lines a_$s a_$s c_$s [expr {[dict get $tank l_a] / 2}] [expr {[dict get $tank r_a] / 2}]]
        dict set inductors b [branch lines b_$s b_$s c_$s [expr {[dict get $tank l_b] / 2}] [expr {[dict get $tank r_b] / 2}]]
        dict set inductors v [branch lines v_$s c_$s 0 [expr {[dict get $tank l_v] / 2}] [expr {[dict get $tank r_v] / 2}]]
        foreach {first second} {a b a v b v} {
            set k [dict get $tank k_$first$second]
            if {$k != 0} {
                lappend lines "k$first${second}_$s [dict get $inductors $first] [dict get $inductors $second] [value $k]"
            }
        }
        foreach port {a b} {
            set c_pf [dict get $capacitance c_$port]
            if {$c_pf > 0} {
                lappend lines "c${port}_$s ${port}_$s 0 [value [expr {2 * $c_pf * 1e-12}]]"
            }
        }
    }

    set switch [dict get $modes $mode switch]
    switch -- $switch {
        sx - sy {
            set port [expr {$switch eq "sx" ? "b" : "a"}]
            lappend lines "r${switch}_p_$copy ${port}_p_$copy j_$copy [value $resistance]" \
                "r${switch}_n_$copy ${port}_n_$copy j_$copy [value $resistance]"
            # the joined node floats; 1 Gohm gives it a DC path
            lappend lines "rj_$copy j_$copy 0 1e9"
        }
        sz {
            foreach side {p n} {
                set s ${side}_$copy
                lappend lines "rsz_$s a_$s z_$s [value $resistance]"
                branch lines link_$s z_$s b_$s [expr {[dict get $tank link l_nh] / 2}] [dict get $tank link r_ohm]
            }
        }
    }

    foreach port {a b} {
        if {[string first $port $copy] >= 0} {
            lappend lines "i${port}_$copy ${port}_n_$copy ${port}_p_$copy dc 0 ac 1"
        }
    }
    return $lines
}

proc ronsweep::switches {mode copy} {
    variable modes
    set switch [dict get $modes $mode switch]
    return [list r${switch}_p_$copy r${switch}_n_$copy]
}

# The driving-point impedance of each copy. Both ports of the in-phase copy
# take 1 A, and its impedance is the mean port voltage over the 2 A drawn,
# which is each port's own impedance while S_Z is a short.
proc ronsweep::impedance {copy} {
    switch -- $copy {
        a {return "(v(a_p_a) - v(a_n_a))"}
        b {return "(v(b_p_b) - v(b_n_b))"}
        ab {return "(v(a_p_ab) - v(a_n_ab) + v(b_p_ab) - v(b_n_ab)) / 4"}
    }
    error "ronsweep: no driven copy $copy"
}

proc ronsweep::columns {mode} {
    variable modes
    set columns {frequency}
    foreach copy [dict get $modes $mode ports] {
        lappend columns z_${copy}_re z_${copy}_im
    }
    return $columns
}

# the deck of one mode: one AC run for each resistance, written to data
proc ronsweep::deck {tank mode resistances data} {
    variable modes
    variable start
    variable stop
    variable per_decade
    if {![dict exists $modes $mode]} {
        error "ronsweep: no mode $mode (modes: [join [dict keys $modes] {, }])"
    }
    set copies [dict get $modes $mode ports]
    set lines [list "* passive four-port, mode $mode"]
    foreach copy $copies {
        lappend lines {*}[copy $tank $mode $copy [lindex $resistances 0]]
    }
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "set appendwrite"
    foreach resistance $resistances {
        foreach copy $copies {
            foreach device [switches $mode $copy] {
                lappend lines "alter $device = [value $resistance]"
            }
        }
        lappend lines "ac dec $per_decade [value $start] [value $stop]"
        set vectors {}
        foreach copy $copies {
            set z [impedance $copy]
            lappend lines "let z_${copy}_re = real($z)" "let z_${copy}_im = imag($z)"
            lappend vectors z_${copy}_re z_${copy}_im
        }
        lappend lines "wrdata $data [join $vectors]" "destroy"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# The samples of each run in the data text, as one dict of port to
# {frequency re im} triples per run. Every line must be the header or a
# data line of the expected width.
proc ronsweep::parse {text mode runs} {
    variable modes
    variable start
    variable stop
    set columns [columns $mode]
    set width [llength $columns]
    set ports [dict get $modes $mode ports]
    set found {}
    set rows {}
    set open 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        # only digits, signs, points and exponents, so the line reads as a list
        if {$open && [regexp {^[-+.0-9eE \t]+$} $line] && [llength $line] == $width} {
            set readable 1
            foreach word $line {
                if {![string is double -strict $word]} {
                    set readable 0
                    break
                }
            }
            if {$readable} {
                lappend rows $line
                continue
            }
        } elseif {[regexp -all -inline {\S+} $line] eq $columns} {
            if {$open} {
                lappend found $rows
            }
            set rows {}
            set open 1
            continue
        }
        error "ronsweep: cannot read line $number of the AC data: '[string trim $line]'"
    }
    if {$open} {
        lappend found $rows
    }
    if {[llength $found] != $runs} {
        error "ronsweep: the AC data holds [llength $found] runs, not $runs"
    }

    set result {}
    foreach rows $found {
        if {[llength $rows] < 2 \
            || abs([lindex $rows 0 0] / $start - 1) > 1e-6 || abs([lindex $rows end 0] / $stop - 1) > 1e-3} {
            error "ronsweep: an AC run does not span [value $start] to [value $stop] Hz"
        }
        set samples {}
        foreach row $rows {
            set column 1
            foreach port $ports {
                dict lappend samples $port [list [lindex $row 0] [lindex $row $column] [lindex $row $column+1]]
                incr column 2
            }
        }
        lappend result $samples
    }
    return $result
}

# The phase zero-crossings of {frequency re im} samples in rising
# frequency: their count, every crossing, the one nearest the largest |Z|
# and that |Z|.
proc ronsweep::crossings {samples} {
    variable negligible
    if {[llength $samples] < 2} {
        error "ronsweep: [llength $samples] impedance samples, too few for a crossing"
    }
    set peak 0.0
    set previous -Inf
    foreach sample $samples {
        if {[llength $sample] != 3} {
            error "ronsweep: the sample '$sample' is not frequency, re and im"
        }
        lassign $sample frequency re im
        if {!($frequency > $previous)} {
            error "ronsweep: the impedance samples do not rise in frequency at $frequency Hz"
        }
        set previous $frequency
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude > $peak} {
            set peak $magnitude
            set peak_hz $frequency
        }
    }
    if {$peak == 0} {
        error "ronsweep: the impedance is zero at every sample"
    }
    foreach sample $samples {
        if {[lindex $sample 1] < -$negligible * $peak} {
            error "ronsweep: the impedance has a negative real part at [value [lindex $sample 0]] Hz, so the network is\
                not passive or its drive is reversed"
        }
    }

    set found {}
    set last {}
    foreach sample $samples {
        lassign $sample frequency re im
        if {$im == 0 || hypot($re, $im) < $negligible * $peak} {
            continue
        }
        set phase [expr {atan2($im, $re)}]
        if {$last ne "" && ($im > 0) != ([lindex $last 2] > 0)} {
            lassign $last f_last phase_last
            lappend found [expr {$f_last + ($frequency - $f_last) * $phase_last / ($phase_last - $phase)}]
        }
        set last [list $frequency $phase $im]
    }
    if {$found eq ""} {
        return -code error -errorcode {RONSWEEP NOCROSSING} "ronsweep: the phase has no zero-crossing between\
            [value [lindex $samples 0 0]] and [value [lindex $samples end 0]] Hz"
    }

    set nearest [lindex $found 0]
    foreach crossing $found {
        if {abs(log($crossing / $peak_hz)) < abs(log($nearest / $peak_hz))} {
            set nearest $crossing
        }
    }
    return [dict create count [llength $found] crossings $found crossing_hz $nearest peak_hz $peak_hz peak_ohm $peak]
}

# The rows of one ngspice run, one for each resistance: r_ohm and, for each
# port, count, crossings, crossing_hz and peak_ohm. A port without a
# crossing has a count of 0 and no other figure.
proc ronsweep::run {tank mode resistances folder name} {
    if {[auto_execok ngspice] eq ""} {
        error "ronsweep: ngspice is not on the PATH"
    }
    file mkdir $folder
    set data [file normalize [file join $folder $name.txt]]
    if {[regexp {\s} $data]} {
        error "ronsweep: the path $data holds a space, which wrdata of ngspice cannot take"
    }
    file delete $data
    bench::simulate ronsweep [deck $tank $mode $resistances $data] $folder $name
    set runs [parse [bench::read_text ronsweep $data "AC data"] $mode [llength $resistances]]

    set rows {}
    foreach resistance $resistances samples $runs {
        set ports {}
        dict for {port values} $samples {
            if {[catch {crossings $values} figures options]} {
                if {[dict get $options -errorcode] ne {RONSWEEP NOCROSSING}} {
                    error "$figures (mode $mode, port $port, [value $resistance] ohm)"
                }
                set figures {count 0 crossings {} crossing_hz {} peak_ohm {}}
            }
            dict set ports $port [dict filter $figures key count crossings crossing_hz peak_ohm]
        }
        lappend rows [dict create r_ohm [expr {double($resistance)}] ports $ports]
    }
    return $rows
}

# exactly one crossing on every port
proc ronsweep::stable {row reference} {
    dict for {port figures} [dict get $row ports] {
        if {[dict get $figures count] != 1} {
            return 0
        }
    }
    return 1
}

# every port's crossing and peak close to the reference row's
proc ronsweep::sized {row reference} {
    variable crossing_tolerance
    variable peak_tolerance
    dict for {port figures} [dict get $row ports] {
        set base [dict get $reference ports $port]
        if {[dict get $figures count] < 1 || abs([dict get $figures crossing_hz] / [dict get $base crossing_hz] - 1) > $crossing_tolerance
            || abs([dict get $figures peak_ohm] / [dict get $base peak_ohm] - 1) > $peak_tolerance} {
            return 0
        }
    }
    return 1
}

# The stability and sizing limits of a table in rising resistance, its
# first row the reference. Each limit is the last row before the first that
# fails, then bisected on a log scale between the two rows by steps calls of
# evaluate (a command that takes a resistance and returns a row), if one is
# given. A limit is Inf where no row fails and 0 where the reference fails.
proc ronsweep::limits {table {evaluate {}} {steps 20}} {
    if {[llength $table] == 0} {
        error "ronsweep: the table is empty"
    }
    set reference [lindex $table 0]
    set previous 0
    foreach row $table {
        if {!([dict get $row r_ohm] > $previous)} {
            error "ronsweep: the table does not rise in resistance at [format %g [dict get $row r_ohm]] ohm"
        }
        set previous [dict get $row r_ohm]
        if {[dict size [dict get $row ports]] != [dict size [dict get $reference ports]]} {
            error "ronsweep: the row at [format %g [dict get $row r_ohm]] ohm has other ports than the reference"
        }
        dict for {port figures} [dict get $row ports] {
            if {![dict exists $reference ports $port]} {
                error "ronsweep: the row at [format %g [dict get $row r_ohm]] ohm has port $port, which the reference lacks"
            }
        }
    }
    dict for {port figures} [dict get $reference ports] {
        if {[dict get $figures count] < 1} {
            error "ronsweep: port $port shows no crossing at the reference [format %g [dict get $reference r_ohm]] ohm,\
                so the tank is broken"
        }
    }

    set result {}
    foreach limit {stability sizing} test {stable sized} {
        set failing -1
        for {set index 0} {$index < [llength $table]} {incr index} {
            if {![$test [lindex $table $index] $reference]} {
                set failing $index
                break
            }
        }
        if {$failing < 0} {
            dict set result $limit none
            dict set result ${limit}_limit_ohm Inf
        } elseif {$failing == 0} {
            dict set result $limit below
            dict set result ${limit}_limit_ohm 0.0
        } else {
            set low [expr {double([dict get [lindex $table $failing-1] r_ohm])}]
            set high [expr {double([dict get [lindex $table $failing] r_ohm])}]
            dict set result ${limit}_bracket_ohm [list $low $high]
            if {$evaluate ne ""} {
                for {set step 0} {$step < $steps} {incr step} {
                    set middle [expr {sqrt($low * $high)}]
                    if {[$test [{*}$evaluate $middle $limit $step] $reference]} {
                        set low $middle
                    } else {
                        set high $middle
                    }
                }
            }
            dict set result $limit limit
            dict set result ${limit}_limit_ohm $low
        }
    }
    return $result
}

# The table, limits and paper's point of one mode, from one run over the
# grid and the paper's resistance and one run for each bisection step.
proc ronsweep::sweep {tank mode folder} {
    variable modes
    variable grid
    variable steps
    variable paper
    if {![dict exists $modes $mode]} {
        error "ronsweep: no mode $mode (modes: [join [dict keys $modes] {, }])"
    }
    set tank [check_tank $tank]
    set folder [file join $folder $mode]
    file delete -force $folder
    file mkdir $folder
    set rows [run $tank $mode [concat $grid $paper] $folder grid]
    set table [lrange $rows 0 end-1]
    if {[catch {limits $table [list ronsweep::point $tank $mode $folder] $steps} result]} {
        error "$result (mode $mode)"
    }
    return [dict merge [dict create mode $mode ports [dict get $modes $mode ports] table $table paper [lindex $rows end]] $result]
}

proc ronsweep::point {tank mode folder resistance limit step} {
    return [lindex [run $tank $mode [list $resistance] $folder [format %s_%02d $limit $step]] 0]
}

# the printed lines of one mode's result
proc ronsweep::report {result} {
    variable paper
    set mode [dict get $result mode]
    set ports [dict get $result ports]
    set heading [format %10s r_ohm]
    foreach port $ports {
        append heading [format "  %4s %9s %9s" n_$port ghz_$port ohm_$port]
    }
    set lines [list "mode $mode" $heading]
    foreach row [dict get $result table] {
        lappend lines [row_text $row $ports]
    }
    lappend lines "[row_text [dict get $result paper] $ports]  (the triple-mode paper's R_ON, compared only)"
    foreach limit {stability sizing} {
        switch -- [dict get $result $limit] {
            none {
                lappend lines "$mode ${limit}_limit = no limit up to 100 kohm"
            }
            below {
                lappend lines "$mode ${limit}_limit = below [format %g [dict get [lindex [dict get $result table] 0] r_ohm]] ohm"
            }
            default {
                lappend lines "$mode ${limit}_limit_ohm = [format %.4g [dict get $result ${limit}_limit_ohm]]"
            }
        }
    }
    return $lines
}

proc ronsweep::row_text {row ports} {
    set text [format %10.4g [dict get $row r_ohm]]
    foreach port $ports {
        set figures [dict get $row ports $port]
        if {[dict get $figures count] == 0} {
            append text [format "  %4d %9s %9s" 0 - -]
        } else {
            append text [format "  %4d %9.4f %9.1f" [dict get $figures count] \
                [expr {[dict get $figures crossing_hz] / 1e9}] [dict get $figures peak_ohm]]
        }
    }
    return $text
}

proc ronsweep::main {arguments} {
    global env
    variable root
    variable modes
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: tclsh design/ronsweep.tcl TANKFILE \[FOLDER\]"
    }
    set tank [read_tank [lindex $arguments 0]]
    if {[llength $arguments] == 2} {
        set folder [lindex $arguments 1]
    } elseif {[info exists env(TILCO_BUILD)] && $env(TILCO_BUILD) ne ""} {
        set folder [file join $env(TILCO_BUILD) ronsweep]
    } else {
        set folder [file join $root build ronsweep]
    }
    foreach mode [dict keys $modes] {
        foreach line [report [sweep $tank $mode $folder]] {
            puts $line
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ronsweep::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
