# has xschem write the LVS netlist TILCO_BUILD/lvs/CELL.spice of each cell
# named (all when none); a small schematic per cell places the primitive's
# symbol with the cell's sizes, which the primitive's subcircuit takes as W and L
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require tilco

set build [file normalize [expr {[info exists env(TILCO_BUILD)] ? $env(TILCO_BUILD) : [file join $root build]}]]

proc fail {message} {
    puts stderr "netlist: $message"
    exit 1
}

proc read_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# pins of a symbol in their netlist order, with the centre of each
proc symbol_pins {path} {
    set pins {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=([^ \}]+)} $line -> x1 y1 x2 y2 name]} {
            lappend pins $name [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
        }
    }
    return $pins
}

# the schematic of one cell
proc cell_schematic {params} {
    set primitive [dict get $params primitive]
    set symbol tilco_$primitive
    if {[info commands ::tilco::${primitive}_view] ne ""} {
        set symbol [tilco::${primitive}_view $params]
    }
    set pins [symbol_pins [file join $::root xschem $symbol.sym]]

    # a primitive may give its own symbol parameters, and may tie symbol
    # pins to other nets of the cell
    set ties {}
    if {[info commands ::tilco::${primitive}_nets] ne ""} {
        set ties [tilco::${primitive}_nets $params]
    }
    if {[info commands ::tilco::${primitive}_symbol] ne ""} {
        set values [tilco::${primitive}_symbol $params]
    } else {
        set values [list W [dict get $params w] L [dict get $params l]]
    }
    set attributes "name=x1"
    dict for {key value} $values {
        append attributes " $key=$value"
    }

    set lines {"v {xschem version=3.4.7 file_version=1.2" "}" "G {}" "K {}" "V {}" "S {}" "E {}"}
    lappend lines "C {$symbol.sym} 0 0 0 0 {$attributes}"
    set index 0
    foreach {pin x y} $pins {
        set net [expr {[dict exists $ties $pin] ? [dict get $ties $pin] : $pin}]
        lappend lines "C {devices/lab_pin.sym} $x $y 0 0 {name=l[incr index] lab=$net}"
    }

    # xschem writes the ports in the order of the pin instances; a pin tied
    # to another port is no port of its own
    set index 0
    set ports {}
    foreach {pin x y} $pins {
        set net [expr {[dict exists $ties $pin] ? [dict get $ties $pin] : $pin}]
        if {$net in $ports} continue
        lappend ports $net
        set y [expr {-200 + 30 * $index}]
        lappend lines "C {devices/iopin.sym} -300 $y 0 0 {name=p[incr index] lab=$net}"
    }
    return [join $lines \n]\n
}

proc write_netlist {cell params} {
    global work lvs rcfile setup
    set schematic [file join $work $cell.sch]
    set netlist [file join $lvs $cell.spice]
    set log [file join $work $cell.log]
    file delete $netlist

    set file [open $schematic w]
    puts -nonewline $file [cell_schematic $params]
    close $file

    if {[catch {exec xschem -n -s -q -x -r --rcfile $rcfile --tcl $setup -o $lvs $schematic </dev/null >& $log} message]} {
        error "$message (log in $log)"
    }

    # xschem exits with 0 after a missing symbol or schematic
    set problems [regexp -all -inline -line {^.*(?:Error|not found|unable to open).*$} [read_text $log]]
    if {[llength $problems] > 0} {
        error "[join $problems {; }] (log in $log)"
    }
    if {![file exists $netlist]} {
        error "no netlist $netlist (log in $log)"
    }
    # a guard ring is wiring only
    if {[dict get $params primitive] ne "ring" && ![regexp -line {^[XR]\S+ .* sky130_fd_pr__} [read_text $netlist]]} {
        error "no devices in $netlist (log in $log)"
    }
}

# cells
set cells {}
foreach params [tilco::cells] {
    dict set cells [dict get $params cell] $params
}
set wanted [expr {$argc > 0 ? $argv : [dict keys $cells]}]
foreach cell $wanted {
    if {![dict exists $cells $cell]} {
        fail "no cell named $cell (see scripts/cells.tcl)"
    }
}

# xschem setup
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set rcfile [file join $env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
if {![file exists $rcfile]} {
    fail "no xschemrc at $rcfile"
}
set work [file join $build xschem]
set lvs [file join $build lvs]
file mkdir $work $lvs

# xschem keeps its recent files in HOME/.xschem, so it gets a HOME of its own
set env(HOME) [file join $work home]
file mkdir [file join $env(HOME) .xschem]

# the kit's xschemrc opens a TCP port for bespice, which a second run at the
# same time cannot get; batch runs need neither it nor undo files on disk
set setup [join [list \
    "set undo_type memory" \
    "set bespice_listen_port {}" \
    "set lvs_netlist 1" \
    "set top_is_subckt 1" \
    "lappend auto_path $root" \
    "package require tilco" \
    "append XSCHEM_LIBRARY_PATH :[file join $root xschem]"] "; "]

# netlists
set status 0
foreach cell $wanted {
    if {[catch {write_netlist $cell [dict get $cells $cell]} message]} {
        puts stderr "netlist: $cell failed: $message"
        file delete [file join $lvs $cell.spice]
        set status 1
        continue
    }
    puts "netlist: wrote $cell"
}
exit $status
