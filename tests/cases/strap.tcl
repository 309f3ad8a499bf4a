# Magic script of the straps and the bus that tests/test_split.tcl extracts;
# each cell is written to NAME.gds in the current folder.
#
# Magic shorts two ports on one net, and its resistance extraction crashes on
# such a net and on the resistor devices (rm3) that could part it. Each strap
# therefore feeds the drain of an nfet_01v8 pair as the mode switch tracks
# do, with ports a (strap end), s (source), g (gate) and b (ring).
package require tilco

proc strap_rect {layer x0 y0 x1 y1} {
    tilco::rect $layer [tilco::iu $x0] [tilco::iu $y0] [tilco::iu $x1] [tilco::iu $y1]
}

proc strap_cell {name track {width 2} {label 2}} {
    tilco::new_cell $name

    # two 5 um fingers at x = 41 um, drain a between two sources
    set strip [tilco::strip [tilco::iu 41] 0 [tilco::iu 5] [tilco::iu 0.15] {s a s} {g g}]
    set points [tilco::row_wiring [list $strip] {{a} {s}} {g}]
    foreach point $points {
        lassign $point net layer xa xb y0 y1
        switch -- $net {
            a {
                set drain [expr {$xb + [tilco::rule met1_column] / 2}]
            }
            s {
                set half [expr {[tilco::rule met1_column] / 2}]
                tilco::port_label s metal2 [expr {$xa - $half}] $y0 [expr {$xb + $half}] $y1
            }
            g {
                tilco::port_label g metal1 $xa $y0 $xb $y1
            }
        }
    }

    # strap and its via2 down to a met2 lead into the drain track, which
    # stays 2 um tall to keep clear of the source track
    strap_rect metal3 0 0 40 $width
    strap_rect via2 38.86 0.025 39.14 [expr {$width - 0.025}]
    tilco::rect metal2 [tilco::iu 38.86] 0 $drain [tilco::iu 2]

    # The met2 of the track ends at x = 37.9 um, so that the current both
    # enters and leaves the track in met3. Its via2 areas lie between the
    # label point of a and the end of met2, half a pitch of 0.9 um from
    # either, and met3 encloses every area by 0.025 um across the track for
    # the 0.065 um met3 enclosure of via2.
    if {$track} {
        strap_rect metal2 0 0 37.9 2
        for {set index 0} {$index < 41} {incr index} {
            set centre [expr {1.45 + 0.9 * $index}]
            strap_rect via2 [expr {$centre - 0.14}] 0.025 [expr {$centre + 0.14}] 1.975
        }
    }
    tilco::port_label a metal3 0 0 [tilco::iu $label] [tilco::iu $width]

    lassign [tilco::extent] x0 y0 x1 y1
    tilco::ring_around ptap $x0 $y0 $x1 $y1 b
    select top cell
    gds write $name.gds
}

strap_cell strap_met3 0
strap_cell strap_track 1

# bus 3 of tilco_mimbank_vco, 3.2 um of met3
strap_cell strap_bus 0 3.2 1
