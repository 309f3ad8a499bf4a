# usage: tclsh benches/split.tcl CELL [CORNER], from make split

source [file join [file dirname [file normalize [info script]]] bench.tcl]
source [file join [file dirname [file normalize [info script]]] ron.tcl]
source [file join [file dirname [file normalize [info script]]] bank.tcl]

namespace eval split {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # line of each group in the default extraction style of the Magic tech
    variable groups {
        diffusion {resist (*ndiff,nsd)/active}
        licon {contact ndc,nsc}
        poly {resist (allpolynonres)/active}
        polycon {contact pc,xpc}
        tap {resist (*pdiff,*psd)/active}
        tapcon {contact pdc,psc}
        li {resist (allli)/locali}
        mcon {contact mcon}
        met1 {resist (allm1)/metal1}
        via1 {contact m2c}
        met2 {resist (allm2)/metal2}
        via2 {contact m3c}
        met3 {resist (allm3)/metal3}
        mimcc {contact mimcc}
        via3 {contact via3}
        met4 {resist (allm4)/metal4}
        via4 {contact via4}
        met5 {resist (allm5)/metal5}
    }

    # Magic rejects a zero resistance, so a group is set to 1 milliohm per
    # square or per cut in place of zero.
    variable negligible 1

    # first line of the default extraction style
    variable section "variants (),(orig),(si)"

}

# tech text and lines

proc split::variant {text names} {
    variable groups
    variable negligible
    variable section
    set lines [split $text \n]

    set start -1
    set end [llength $lines]
    set index 0
    foreach line $lines {
        if {$start < 0 && [string trim $line] eq $section} {
            set start $index
        } elseif {$start >= 0 && [string match variants* [string trimleft $line]]} {
            set end $index
            break
        }
        incr index
    }
    if {$start < 0} {
        error "split: the tech file has no default extraction section '$section'"
    }

    foreach name $names {
        if {![dict exists $groups $name]} {
            error "split: no group $name (groups: [dict keys $groups])"
        }
        lassign [dict get $groups $name] kind type
        set found 0
        for {set index [expr {$start + 1}]} {$index < $end} {incr index} {
            set words [regexp -all -inline {\S+} [lindex $lines $index]]
            if {[lindex $words 0] ne $kind || [lindex $words 1] ne $type} continue
            if {![string is double -strict [lindex $words 2]]} {
                error "split: the tech line '$kind $type' has no value: '[lindex $lines $index]'"
            }
            lset lines $index " [join [lreplace $words 2 2 $negligible] { }]"
            incr found
        }
        if {$found == 0} {
            error "split: group $name: the default extraction section has no line '$kind $type'"
        }
    }
    return [join $lines \n]
}

# the variants in the order they are run and printed, each with its groups
proc split::variants {} {
    variable groups
    set variants [dict create base {}]
    foreach name [dict keys $groups] {
        dict set variants $name [list $name]
    }
    dict set variants all [dict keys $groups]
    return $variants
}

# The kit's nfet_01v8 puts rsh * nrd at the drain and rsh * nrs at the
# source, with nrd and nrs 0.14 / w by default since Magic writes neither.
# Both are set to zero here to find how much of the diffusion the model
# already holds.
proc split::without_model {text} {
    set lines {}
    set count 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^x\S*\s.*\ssky130_fd_pr__nfet_01v8(\s|$)} $line]} {
            append line " nrd=0 nrs=0"
            incr count
        }
        lappend lines $line
    }
    if {$count == 0} {
        error "split: the netlist has no sky130_fd_pr__nfet_01v8 device"
    }
    return [join $lines \n]
}

# layout and extraction

# Signoff extracts a copy without the pin shapes (datatype 16), so every port
# is driven at its label text. The copy here must match.
proc split::strip_pins {in out} {
    if {![file isfile $in]} {
        error "split: the layout $in does not exist"
    }
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set code {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
for index in list(layout.layer_indexes()):
    if layout.get_info(index).datatype == 16:
        layout.delete_layer(index)
layout.write(sys.argv[2])
}
    file mkdir [file dirname $out]
    file delete $out
    if {[catch {exec $python -c $code $in $out 2>@1} message]} {
        error "split: cannot strip the pins of $in: $message"
    }
    if {![file isfile $out]} {
        error "split: no stripped copy $out of $in"
    }
    return $out
}

# Starts Magic on the tech and layout in the folder and returns its channel;
# collect waits for it. The commands are signoff's rc extraction.
proc split::launch {tech gds cell folder} {
    if {![file isfile $gds]} {
        error "split: the layout $gds does not exist"
    }
    if {![file isfile $tech]} {
        error "split: the tech file $tech does not exist"
    }
    file mkdir $folder
    set folder [file normalize $folder]
    file delete [file join $folder $cell.spice]
    set script [file join $folder extract.tcl]
    bench::write_text $script [join [list \
        "crashbackups stop" \
        "drc off" \
        [list cd $folder] \
        "if {\[catch {" \
        [list gds read [file normalize $gds]] \
        "if {\[lsearch -exact \[cellname list allcells\] [list $cell]\] < 0} {error [list "no cell $cell in the layout"]}" \
        [list load $cell] \
        "select top cell" \
        "expand" \
        "extract do local" \
        "ext2spice lvs" \
        "ext2spice hierarchy off" \
        "ext2spice subcircuit top on" \
        "ext2spice cthresh 0" \
        "extresist simplify off" \
        "port makeall" \
        "extract all" \
        "extresist threshold 0" \
        "extresist tolerance 1e-6" \
        "extresist all" \
        "ext2spice extresist on" \
        [list ext2spice -o $cell.spice] \
        "} message\]} {" \
        "puts \"split error: \$message\"" \
        "}" \
        "quit -noprompt" \
    ] \n]\n
    return [open |[list magic -dnull -noconsole -rcfile /dev/null -T [file normalize $tech] $script </dev/null 2>@1] r]
}

proc split::collect {cell folder channel} {
    set text [read $channel]
    set failed [catch {close $channel} message]
    set log [file join $folder magic.log]
    bench::write_text $log $text
    if {$failed} {
        error "split: Magic failed in $folder ($message); see $log"
    }
    foreach pattern {{^split error: .*} {^Cannot open .*} {.*couldn't be read.*} {.*nothing here to extract.*}} {
        if {[regexp -line $pattern $text line]} {
            error "split: Magic reported '$line'; see $log"
        }
    }
    set netlist [file join $folder $cell.spice]
    bench::subckt_ports split [bench::read_text split $netlist "netlist of Magic"] $cell
    return $netlist
}

proc split::extract {tech gds cell folder} {
    collect $cell $folder [launch $tech $gds $cell $folder]
}

# corner header


proc split::header {corner path} {
    return [bench::corner_header split $corner $path]
}

# figures

proc split::shares {figures} {
    variable groups
    foreach variant [concat base all model [dict keys $groups]] {
        if {![dict exists $figures $variant]} {
            error "split: no figure for variant $variant"
        }
    }
    set base [dict get $figures base]
    set shares {}
    foreach name [dict keys $groups] {
        dict set shares $name [expr {$base - [dict get $figures $name]}]
    }
    dict set shares wiring [expr {$base - [dict get $figures all]}]
    dict set shares model [expr {$base - [dict get $figures model]}]
    return $shares
}

# The figures of a cell in ohm, by its kind: the on-resistance of a mode
# switch, and the differential series resistance of a bank at code 0 and 15.
proc split::kind {cell} {
    if {[string match tilco_modesw_* $cell]} {
        return ron
    }
    if {[string match tilco_mimbank_* $cell]} {
        return bank
    }
    error "split: no figure for $cell, which is neither a tilco_modesw nor a tilco_mimbank cell"
}

proc split::deck {kind cell header netlist} {
    switch -- $kind {
        ron {ron::deck $cell $header $netlist 0}
        bank {bank::deck $cell $header $netlist 0}
        default {error "split: no deck for kind $kind"}
    }
}

# The bank prints the differential capacitance C and Q = B / G at each code.
# Its series resistance is G / (G^2 + B^2) with B = 2 pi f C and G = B / Q.
proc split::figures {kind text} {
    switch -- $kind {
        ron {
            return [dict create ron_ohm [dict get [ron::figures $text 0] ron_ohm]]
        }
        bank {
            set figures {}
            foreach code {0 15} {
                set cap [bench::printed split $text cap_$code]
                set q [bench::printed split $text q_$code]
                if {$cap <= 0 || $q <= 0} {
                    error "split: code $code gives C = $cap fF and Q = $q, not a lossy capacitor"
                }
                set b [expr {2 * acos(-1) * $bank::frequency * $cap * 1e-15}]
                set g [expr {$b / $q}]
                dict set figures r${code}_ohm [expr {$g / ($g * $g + $b * $b)}]
            }
            return $figures
        }
        default {error "split: no figures for kind $kind"}
    }
}

# ngspice run of a deck in the folder; finish waits for it and returns the
# figures of the kind
proc split::simulate {deck folder file} {
    file mkdir $folder
    set path [file join $folder $file.sp]
    bench::write_text $path $deck
    return [open |[list ngspice -b $path </dev/null 2>@1] r]
}

proc split::finish {kind folder file channel} {
    set text [read $channel]
    set failed [catch {close $channel} message]
    set log [file join $folder $file.log]
    bench::write_text $log $text
    set found [bench::errors $text]
    if {$found ne {}} {
        error "split: ngspice reported '[lindex $found 0]'; see $log"
    }
    if {$failed} {
        error "split: ngspice failed ($message); see $log"
    }
    return [figures $kind $text]
}

proc split::jobs {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# Runs tasks nproc at a time. A task is two command prefixes: the first
# starts a pipeline and returns its channel, the second gets the channel and
# returns the result. Every failure is collected before the error is raised.
proc split::batch {tasks} {
    set results {}
    set problems {}
    set names [dict keys $tasks]
    set jobs [jobs]
    for {set first 0} {$first < [llength $names]} {incr first $jobs} {
        set running {}
        foreach name [lrange $names $first [expr {$first + $jobs - 1}]] {
            if {[catch {{*}[lindex [dict get $tasks $name] 0]} channel]} {
                lappend problems $channel
            } else {
                lappend running $name $channel
            }
        }
        foreach {name channel} $running {
            if {[catch {{*}[lindex [dict get $tasks $name] 1] $channel} result]} {
                lappend problems $result
            } else {
                dict set results $name $result
            }
        }
    }
    if {$problems ne {}} {
        error [join $problems \n]
    }
    return $results
}

proc split::run {cell corner} {
    variable root
    set kind [kind $cell]
    set build [expr {[info exists ::env(TILCO_BUILD)] ? $::env(TILCO_BUILD) : [file join $root build]}]
    set folder [file normalize [file join $build split $cell]]
    set gds [file join $build gds $cell.gds]
    if {![file isfile $gds]} {
        error "split: the layout $gds does not exist; run make layout"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "split: PDK_ROOT is not set"
    }
    file mkdir $folder
    set header [header $corner [file join $folder header_$corner.spice]]
    set stripped [strip_pins $gds [file join $folder $cell.gds]]
    set tech [bench::read_text split [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech] "Magic tech file"]

    # extraction
    set tasks {}
    dict for {name names} [variants] {
        set place [file join $folder $name]
        file mkdir $place
        set path [file join $place $name.tech]
        bench::write_text $path [variant $tech $names]
        dict set tasks $name [list [list split::launch $path $stripped $cell $place] [list split::collect $cell $place]]
    }
    set netlists [batch $tasks]

    set place [file join $folder model]
    file mkdir $place
    set netlist [file join $place $cell.spice]
    bench::write_text $netlist [without_model [bench::read_text split [dict get $netlists base] netlist]]
    dict set netlists model $netlist

    # simulation
    set tasks {}
    dict for {name netlist} $netlists {
        set place [file dirname $netlist]
        set deck [deck $kind $cell $header $netlist]
        dict set tasks $name [list [list split::simulate $deck $place ${kind}_$corner] \
            [list split::finish $kind $place ${kind}_$corner]]
    }
    return [batch $tasks]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh benches/split.tcl CELL \[CORNER\]"
        exit 1
    }
    lassign $argv cell corner
    if {$corner eq ""} {
        set corner tt
    }
    if {[catch {
        set figures [split::run $cell $corner]
        set lines {}
        foreach figure [dict keys [dict get $figures base]] {
            set values [dict map {variant values} $figures {dict get $values $figure}]
            dict for {name value} $values {
                lappend lines "split $figure $name = $value"
            }
            dict for {name value} [split::shares $values] {
                lappend lines [format "share %s %s = %.6g" $figure $name $value]
            }
        }
    } message]} {
        puts stderr $message
        exit 1
    }
    puts [join $lines \n]
}
