source [file join [file dirname [info script]] lib.tcl]
source [file join $root benches ron.tcl]
package require tilco

set cases [file join $root tests cases]
set build [expr {[info exists env(TILCO_BUILD)] ? $env(TILCO_BUILD) : [file join $root build]}]
set folder [file join $build tests ron]
file delete -force $folder
file mkdir $folder

# larger of the two sides
case ron_picks_p_larger {
    dict get [ron::figures "ron_p = 5.000000e+00\nron_n = 3.000000e+00\n"] ron_ohm
} 5.0
case ron_picks_n_larger {
    dict get [ron::figures "ron_p = 3.000000e+00\nron_n = 5.000000e+00\n"] ron_ohm
} 5.0

# unreadable runs
rejects ron_rejects_garbled_line {
    ron::figures "ron_p = 3.0e+0x\nron_n = 3.000000e+00\n"
} "*ron_p is '3.0e+0x', not a positive resistance*"
rejects ron_rejects_missing_line {
    ron::figures "ron_p = 3.000000e+00\n"
} "*ron_n was printed 0 times*"
rejects ron_rejects_missing_netlist {
    set env(SIGNOFF_HEADER) [file join $folder header.spice]
    set env(SIGNOFF_NETLIST) [file join $folder missing.spice]
    set env(SIGNOFF_DIR) $folder
    exec tclsh [file join $root benches ron.tcl] tilco_modesw_sxy
} "*netlist*missing.spice does not exist*"

# The bench's figure for sxy at tt against 1/gds of one schematic device from
# .op. The kit's nfet_01v8 subcircuit puts rsh * 0.14 / w of diffusion in
# series at the drain and at the source, outside the BSIM4 core that gds
# describes, so both are added to the estimate.
# Hand calculation: 1100 ohm um / 280 um = 3.9 ohm at ss; 761 / 280 = 2.7 ohm at tt.
case ron_matches_gds_sxy {
    set width [dict get [tilco::resolve modesw sxy] w]
    if {$width != 280} {
        error "the decks in tests/cases are drawn for w 280, sxy now resolves to $width"
    }
    set header [file join $folder header.spice]
    set models [kit_section [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt]
    set channel [open $header w]
    puts $channel [join [concat $models {".temp 27" ".param vdd=1.8"}] \n]
    close $channel
    file copy -force [file join $cases nfet_gds.sp] $folder

    set figures [ron::measure tilco_modesw_sxy $header [file join $cases tilco_modesw_sxy.spice] $folder]
    set text [exec ngspice -b [file join $folder nfet_gds.sp] 2>@1]
    if {[set found [bench::errors $text]] ne {}} {
        error "the gds deck reported '[lindex $found 0]'"
    }
    if {![regexp {\[gds\]\s*=\s*(\S+)} $text -> gds] || ![regexp -line {^\s*rsh\s+(\S+)\s*$} $text -> rsh]} {
        error "the gds deck printed no gds or rsh"
    }
    set estimate [expr {1.0 / $gds + 2 * $rsh * 0.14 / $width}]

    set result ok
    foreach name {ron_p_ohm ron_n_ohm} {
        set value [dict get $figures $name]
        if {abs($value - $estimate) > 0.1 * $estimate} {
            set result [format "%s %.4g ohm, estimate %.4g ohm" $name $value $estimate]
        }
    }
    set result
} ok
