source [file join [file dirname [info script]] lib.tcl]
source [file join $root benches loop.tcl]

set cases [file join $root tests cases]
set build [expr {[info exists env(TILCO_BUILD)] ? $env(TILCO_BUILD) : [file join $root build]}]
set folder [file join $build tests loop]
file delete -force $folder
file mkdir $folder

proc read_case {name} {
    return [bench::read_text loop [file join $::cases $name] case]
}

# a copy of the loop moved along x
proc shifted {loop dx} {
    lassign $loop name pieces ohms
    set moved {}
    foreach piece $pieces {
        lassign $piece x0 y0 x1 y1 z width thickness
        lappend moved [list [expr {$x0 + $dx}] $y0 [expr {$x1 + $dx}] $y1 $z $width $thickness]
    }
    return [list $name $moved $ohms]
}

# a closed rectangle of met1 0.6 um wide, counter-clockwise
proc rectangle {x0 y0 x1 y1} {
    set corners [list [list $x0 $y0] [list $x1 $y0] [list $x1 $y1] [list $x0 $y1]]
    set pieces {}
    foreach a $corners b [concat [lrange $corners 1 end] [lrange $corners 0 0]] {
        lappend pieces [list {*}$a {*}$b 1.5561 0.6 0.36]
    }
    return $pieces
}

set vco [tilco::resolve spiral vco]
set plain [tilco::resolve spiral plain]
set ring [loop::ring $vco]

# the vco ring worked by hand: its inner edge at 420 / 2 + 20 = 230 um as
# tilco::spiral_draw places it, centre line at 230.3 um, 8 * 230.3 / 0.6 =
# 3070.67 squares of tap, li and met1 in parallel,
# 3070.67 / (1 / 197 + 1 / 12.8 + 1 / 0.125) = 379.883 ohm
case loop_ring_hand {
    lassign $ring name pieces ohms
    list $name [llength $pieces] [lindex $pieces 0] [lindex $pieces 2] [near $ohms 379.883 1e-5]
} {ring 4 {-230.3 -230.3 230.3 -230.3 1.5561 0.6 0.36} {230.3 230.3 -230.3 230.3 1.5561 0.6 0.36} ok}

# the ring's inductance against Grover's square loop of side a = 458.6 um,
# 2 mu0 a / pi (ln(a / g) - 0.774), with the section's mean distance
# g = 0.2235 (0.6 + 0.36) um
case loop_ring_inductance_grover {
    set g [expr {0.2235 * (0.6 + 0.36)}]
    near [lindex [inductance::segment_matrix [list [lindex $ring 1]]] 0 0] \
        [expr {8e-13 * 458.6 * (log(458.6 / $g) - 0.774)}] 0.01
} ok

# The vco model at 2.6 GHz with the closed ring against the same model
# without it: nothing goes, and what comes is the loop's inductor, its
# resistor, its tie and one K for every segment (each couples to the ring).
set map {}
foreach pin [tilco::spiral_pins star] {
    dict set map $pin $pin
}
set shape [tilco::spiral_shape $vco]
set bare [split [tilco::spiral_model $shape x $map 2.6e9] \n]
set looped [split [tilco::spiral_model $shape x $map 2.6e9 0 [list $ring]] \n]
set segments [llength [lsearch -all -regexp $bare {^LRx_\d+ }]]
case loop_adds_elements {
    set added {}
    foreach line $looped {
        if {$line ni $bare} {
            lappend added $line
        }
    }
    set removed {}
    foreach line $bare {
        if {$line ni $looped} {
            lappend removed $line
        }
    }
    list [llength $removed] [llength $added] \
        [llength [lsearch -all -regexp $added {^Lx_loop_ring x_loop_ring_a x_loop_ring_b \S+$}]] \
        [llength [lsearch -all -regexp $added {^Rx_loop_ring x_loop_ring_b x_loop_ring_a 3\.79882\de\+02$}]] \
        [llength [lsearch -all -regexp $added {^Rx_loop_ring_tie x_loop_ring_a 0 1e12$}]] \
        [expr {[llength [lsearch -all -regexp $added {^KRx_\d+_x_loop_ring LRx_\d+ Lx_loop_ring \S+$}]] == $segments}] \
        [expr {$segments > 20}]
} [list 0 [expr {$segments + 3}] 1 1 1 1 1]

# a K only where M is not zero: the loop across the segment's middle, its
# sides along it equally far either side, has none with the segment, and the
# loop beside it has one with the segment and one with the other loop
case loop_no_k_without_coupling {
    set geometry [annotate::parse_geometry [read_case loop_segment.geo]]
    set across [list across [rectangle 40 -15 60 25] 1.0]
    set beside [list beside [rectangle 0 -45 100 -25] 1.0]
    set text [annotate::netlist [read_case loop_segment.spice] $geometry 2.6e9 b {} 0 [list $across $beside]]
    list [regexp -all -line {^K} $text] [regexp -all -line {^KR0_loop_across } $text] \
        [regexp -all -line {^KR0_loop_beside LR0 Lloop_beside } $text]
} {2 0 1}

# The closed vco ring 1 mm clear of the spiral's own ring leaves every mode's
# Q within 0.1 %; the ring in place costs more than 1 % of Q_low.
set far [shifted $ring [expr {2 * 230.3 + 1000}]]
if {[catch {
    set open [loop::measure $vco {} tt [file join $folder vco_open]]
    set distant [loop::measure $vco [list $far] tt [file join $folder vco_far]]
    set closed [loop::measure $vco [list $ring] tt [file join $folder vco_closed]]
} message]} {
    set open [dict create error $message]
    set distant $open
    set closed $open
}
proc figure {figures name} {
    if {[dict exists $figures error]} {
        error [dict get $figures error]
    }
    return [dict get $figures $name]
}
foreach mode {low mid high} {
    case loop_far_${mode}_q {
        near [figure $distant q_$mode] [figure $open q_$mode] 0.001
    } ok
}
case loop_near_low_q {
    expr {[figure $closed q_low] < 0.99 * [figure $open q_low]}
} 1

# One met5 segment, 110 um from pad middle to pad middle, and a met1
# rectangle 100 x 20 um beside it. Driven at 2.6 GHz, the loop adds
# w^2 M^2 R / (R^2 + w^2 L^2) to the segment's resistance and takes
# w^2 M^2 L / (R^2 + w^2 L^2) from its inductance, with M and L from
# model/inductance.tcl. The loop's 3 ohm is near its w L, where the two
# differ most from the limits w^2 M^2 / R and M^2 / L.
set geometry [annotate::parse_geometry [read_case loop_segment.geo]]
set pieces [rectangle 0 -25 100 -5]
set matrix [inductance::segment_matrix [list [list {-5 5 105 5 6.0011 10 1.26}] $pieces]]
set w [expr {2 * acos(-1) * 2.6e9}]
set mutual [lindex $matrix 0 1]
set self [lindex $matrix 1 1]
set ohms 3.0
set denominator [expr {$ohms * $ohms + $w * $w * $self * $self}]
set hand_r [expr {$w * $w * $mutual * $mutual * $ohms / $denominator}]
set hand_l [expr {-$w * $w * $mutual * $mutual * $self / $denominator}]

proc segment_change {loops} {
    global geometry folder
    set text [read_case loop_segment.spice]
    set netlists {}
    foreach tag {bare looped} set [list {} $loops] {
        set path [file join $folder segment_$tag.spice]
        bench::write_text $path [spiral::band_cell loop_segment [annotate::netlist $text $geometry 2.6e9 b {} 0 $set] $tag]
        lappend netlists ".include \"$path\""
    }
    set deck [join [list "* one segment with and without a loop" \
        ".include \"[bench::corner_header loop tt [file join $folder header_tt.spice]]\"" {*}$netlists \
        "x1 a1 0 loop_segment_bare" "i1 0 a1 dc 0 ac 1" "x2 a2 0 loop_segment_looped" "i2 0 a2 dc 0 ac 1" \
        .control "set num_threads=1" "set numdgt=10" "ac lin 1 2.6e9 2.6e9" \
        "let dr = real(v(a2)) - real(v(a1))" "let dl = (imag(v(a2)) - imag(v(a1))) / (2 * pi * 2.6e9)" \
        "print dr dl" .endc .end] \n]\n
    set log [bench::simulate loop $deck $folder segment]
    return [list [bench::printed loop $log dr] [bench::printed loop $log dl]]
}
if {[catch {segment_change [list [list rectangle $pieces $ohms]]} change]} {
    set change [list "error: $change" {}]
}
case loop_segment_resistance_hand {
    near [lindex $change 0] $hand_r 0.02
} ok
case loop_segment_inductance_hand {
    near [lindex $change 1] $hand_l 0.02
} ok
# the near side runs against the segment, so M and the K line are negative
case loop_segment_coupling_sign {
    set text [annotate::netlist [read_case loop_segment.spice] $geometry 2.6e9 b {} 0 [list [list rectangle $pieces $ohms]]]
    regexp -line {^KR0_loop_rectangle LR0 Lloop_rectangle (\S+)$} $text -> k
    list [expr {$mutual < 0}] [near $k [expr {$mutual / sqrt([lindex $matrix 0 0] * $self)}] 1e-5]
} {1 ok}

# The plain set's branch a with its ring closed, against a hand estimate:
# the three turns as closed squares at their centre lines give M to the ring
# (model/inductance.tcl), the loop adds w^2 M^2 R / (R^2 + w^2 L^2) to the
# branch's resistance w L_a / Q_a without the ring, and takes its share from
# L_a. The predicted drop of Q_a at 2.6 GHz holds within 5 % of itself.
proc square {half z width thickness} {
    set corners [list [list -$half -$half] [list $half -$half] [list $half $half] [list -$half $half]]
    set pieces {}
    foreach a $corners b [concat [lrange $corners 1 end] [lrange $corners 0 0]] {
        lappend pieces [list {*}$a {*}$b $z $width $thickness]
    }
    return $pieces
}
set plain_ring [loop::ring $plain]
if {[catch {
    set before [loop::measure $plain {} tt [file join $folder plain_open]]
    set after [loop::measure $plain [list $plain_ring] tt [file join $folder plain_closed]]
} message]} {
    set before [dict create error $message]
    set after $before
}
case loop_plain_q_drop_hand {
    set all [list [lindex $plain_ring 1]]
    foreach track [dict get [tilco::spiral_tracks $plain] tracks] {
        lassign $track radius width
        lappend all [square [tilco::um $radius] 6.0011 [tilco::um $width] 1.26]
    }
    set matrix [inductance::segment_matrix $all]
    set mutual [expr {[lindex $matrix 0 1] + [lindex $matrix 0 2] + [lindex $matrix 0 3]}]
    set self [lindex $matrix 0 0]
    set ohms [lindex $plain_ring 2]
    set l_a [expr {[figure $before l_a_2g6_nh] * 1e-9}]
    set q_a [figure $before q_a_2g6]
    set denominator [expr {$ohms * $ohms + $w * $w * $self * $self}]
    set reflected [expr {$w * $w * $mutual * $mutual / $denominator}]
    set hand [expr {$w * ($l_a - $reflected * $self) / ($w * $l_a / $q_a + $reflected * $ohms)}]
    near [expr {$q_a - [figure $after q_a_2g6]}] [expr {$q_a - $hand}] 0.05
} ok

# The committed extraction of the plain set, annotated as from a sign-off run
# folder, against the schematic model (a second simulation): the ring takes
# the same share of Q_a at 2.6 GHz within 10 % of that share.
case loop_plain_run_matches_model {
    set run [file join $folder extracted spiral_plain tt]
    file mkdir $run
    file copy -force [file join $cases tilco_spiral_plain.spice] [file join $run cells.spice]
    bench::corner_header loop tt [file join $run header.spice]
    set open [loop::measure_run $run {} [file join $folder extracted open]]
    set closed [loop::measure_run $run [list $plain_ring] [file join $folder extracted closed]]
    near [expr {1 - [dict get $closed q_a_2g6] / [dict get $open q_a_2g6]}] \
        [expr {1 - [figure $after q_a_2g6] / [figure $before q_a_2g6]}] 0.10
} ok

# garbled loops
set segment_text [read_case loop_segment.spice]
proc with_loops {loops} {
    annotate::netlist $::segment_text $::geometry 2.6e9 b {} 0 $loops
}
set box [rectangle 0 -25 100 -5]
rejects loop_no_pieces {with_loops [list [list ring {} 1.0]]} "annotate: loop ring has no pieces"
rejects loop_negative_ohms {with_loops [list [list ring $box -1.0]]} \
    "annotate: loop ring has a resistance of '-1.0', not a positive number of ohms"
rejects loop_zero_ohms {with_loops [list [list ring $box 0]]} \
    "annotate: loop ring has a resistance of '0', not a positive number of ohms"
case loop_small_ohms {regexp -all -line {^Rloop_ring loop_ring_b loop_ring_a 1\.000000e-03$} [with_loops [list [list ring $box 1e-3]]]} 1
rejects loop_word_ohms {with_loops [list [list ring $box ten]]} \
    "annotate: loop ring has a resistance of 'ten', not a positive number of ohms"
rejects loop_nan_ohms {with_loops [list [list ring $box NaN]]} \
    "annotate: loop ring has a resistance of 'NaN', not a positive number of ohms"
rejects loop_bad_name {with_loops [list [list "ring 1" $box 1.0]]} \
    "annotate: the loop name 'ring 1' is not a letter followed by letters, digits and underscores"
rejects loop_digit_name {with_loops [list [list 1ring $box 1.0]]} \
    "annotate: the loop name '1ring' is not a letter followed by letters, digits and underscores"
rejects loop_name_twice {with_loops [list [list ring $box 1.0] [list Ring [rectangle 0 -45 100 -35] 1.0]]} \
    "annotate: the loop name Ring is used twice"
rejects loop_not_a_triple {with_loops [list [list ring $box]]} "annotate: the loop '*' is not {name pieces ohms}"
rejects loop_garbled_piece {with_loops [list [list ring [lreplace $box 1 1 {100 -25 100 -5 z 0.6 0.36}] 1.0]]} \
    "annotate: loop ring: z of piece {100 -25 100 -5 z 0.6 0.36} is 'z', not a number"
rejects loop_open {with_loops [list [list ring [lrange $box 0 2] 1.0]]} \
    "annotate: loop ring does not close: a piece starts at (0, -25), not where the one before it ends (0, -5)"
rejects loop_gap_small {with_loops [list [list ring [lreplace $box end end {0 -5 0 -25.00001 1.5561 0.6 0.36}] 1.0]]} \
    "annotate: loop ring does not close: a piece starts at (0, -25), not where the one before it ends (0, -25.00001)"
case loop_gap_within_grid {
    regexp -all -line {^Lloop_ring } [with_loops [list [list ring [lreplace $box end end {0 -5 0 -25.0000001 1.5561 0.6 0.36}] 1.0]]]
} 1
case loop_name_underscore {regexp -all -line {^Lloop_ring_2 } [with_loops [list [list ring_2 $box 1.0]]]} 1
rejects loop_diagonal {with_loops [list [list ring {{0 0 10 10 1.5561 0.6 0.36} {10 10 0 0 1.5561 0.6 0.36}} 1.0]]} \
    "annotate: loop ring: piece * is diagonal, not along x or y"

# the bench's refusals
rejects loop_run_missing {loop::measure_run [file join $folder spiral_vco tt] {} [file join $folder run]} \
    "loop: the header */spiral_vco/tt/header.spice does not exist"
rejects loop_run_not_spiral {loop::measure_run [file join $folder route_vco tt] {} [file join $folder run]} \
    "spiral: tilco_route_vco is not a tilco_spiral cell"
rejects loop_run_no_netlist {
    file mkdir [file join $folder spiral_plain tt]
    bench::write_text [file join $folder spiral_plain tt header.spice] "* empty\n"
    loop::measure_run [file join $folder spiral_plain tt] {} [file join $folder run]
} "loop: the netlist */spiral_plain/tt/cells.spice does not exist"
rejects loop_usage {loop::main {a b c}} "usage: tclsh benches/loop.tcl *"
