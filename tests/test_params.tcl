source [file join [file dirname [info script]] lib.tcl]
package require tilco

proc checked {primitive args} {
    return [tilco::${primitive}_check [dict merge [tilco::${primitive}_defaults] $args]]
}

# every listed set resolves
foreach primitive $tilco::primitives {
    foreach set [dict keys [tilco::sets $primitive]] {
        case "resolve_${primitive}_$set" {dict get [tilco::resolve $primitive $set] cell} "tilco_${primitive}_$set"
    }
}

# xpair limits
case xpair_l_at_minimum {dict get [checked xpair l 0.15] l} 0.15
rejects xpair_l_below_minimum {checked xpair l 0.145} "xpair: parameter l is 0.145, below the minimum of 0.15"
rejects xpair_w_negative {checked xpair w -32} "xpair: parameter w must be positive*"
rejects xpair_w_off_grid {checked xpair w 32.002} "xpair: parameter w is 32.002 um, off the 5 nm grid"
rejects xpair_w_text {checked xpair w wide} "xpair: parameter w must be a number*"
rejects xpair_finger_width_off_grid {checked xpair w 32.01} "xpair: width 32.01 um over 16 fingers*off the 5 nm grid"
case xpair_finger_width_at_minimum {dict get [checked xpair w 5.44 fingers 4] finger_width} 1.36
rejects xpair_finger_width_below_minimum {checked xpair w 5.42 fingers 4} "xpair: parameter w gives fingers of 1.355 um*"
rejects xpair_fingers_per_row {checked xpair fingers 12 rows 2} "xpair: parameter fingers is 12, not a multiple of 4 for each of 2 rows"
rejects xpair_dummies_odd {checked xpair dummies 3} "xpair: parameter dummies is 3, not a multiple of 2"
rejects xpair_dummies_none {checked xpair dummies 0} "xpair: parameter dummies is 0, below the minimum of 2"
rejects xpair_coupling {checked xpair coupling rf} "xpair: parameter coupling is 'rf', not one of ac, dc"
rejects xpair_axis {checked xpair axis middle} "xpair: parameter axis is 'middle'*"
rejects xpair_missing_key {tilco::xpair_check {w 32 l 0.15 fingers 16 rows 1 dummies 2 coupling ac axis x=0}} "xpair: parameter ring is missing"
rejects xpair_unknown_key {checked xpair width 3} "xpair: parameter width is not known"

# tailsw limits
rejects tailsw_l_below_minimum {checked tailsw l 0.1} "tailsw: parameter l is 0.1, below the minimum of 0.15"
rejects tailsw_fingers_odd {checked tailsw fingers 15} "tailsw: parameter fingers is 15, not a multiple of 2"
case tailsw_finger_width_at_minimum {dict get [checked tailsw w 3.44 fingers 4] finger_width} 0.86
rejects tailsw_finger_width_below_minimum {checked tailsw w 3.42 fingers 4} "tailsw: parameter w gives fingers of 0.855 um*"
rejects tailsw_missing_key {tilco::tailsw_check {w 40 l 0.15 fingers 16 rows 1 axis none}} "tailsw: parameter ring is missing"

# modesw sizing: 1600 ohm um / 4.5 ohm = 355.6 um, 72 fingers of 5 um, two rows of 36
case modesw_width_from_target {dict get [checked modesw ron 4.5] w} 360
case modesw_rows_from_target {dict get [checked modesw ron 4.5] rows} 2
# twice the length needs 711.1 um, 143 fingers, so four rows of 36
case modesw_longer_gate {dict get [checked modesw ron 4.5 l 0.3] w} 720
# plates of 12 fingers of 5 um are 1.73 um wide, of 10 fingers 1.55 um
case modesw_least_plates {dict get [checked modesw ron 31.9] row_count} 12
rejects modesw_plates_too_narrow {checked modesw ron 32.0} \
    "modesw: 10 fingers a row give plates 1.545 um wide, below the 1.6 um of met5, so ron 32.0 ohm is too high to draw"
rejects modesw_ron_zero {checked modesw ron 0} "modesw: parameter ron must be a positive resistance*"
rejects modesw_ron_text {checked modesw ron low} "modesw: parameter ron must be a positive resistance*"
rejects modesw_finger_width_below_minimum {checked modesw finger_width 4.995} "modesw: parameter finger_width is 4.995, below the minimum of 5.0"
rejects modesw_row_fingers_odd {checked modesw row_fingers 41} "modesw: parameter row_fingers is 41, not a multiple of 2"
rejects modesw_missing_key {tilco::modesw_check {ron 4 l 0.15 finger_width 5 row_fingers 40 axis x=0}} "modesw: parameter ring is missing"

# modesw wells: the isolated switch is sized by the same rule, and its feed
# must name a biasnet set of an even segment count (hold 4, large 16, small 1)
case modesw_isolated_width {dict get [checked modesw ron 1.0 well isolated] w} 1600
case modesw_isolated_feed {dict get [checked modesw well isolated feed large] feed_params length} 486.24
rejects modesw_well_text {checked modesw well deep} "modesw: parameter well is 'deep', not one of substrate, isolated"
rejects modesw_well_missing {tilco::modesw_check {ron 4 l 0.15 finger_width 5 row_fingers 40 axis x=0 ring ptap feed hold}} "modesw: parameter well is missing"
rejects modesw_feed_unknown {checked modesw well isolated feed hold2} "modesw: parameter feed: biasnet: no parameter set named hold2"
rejects modesw_feed_odd {checked modesw well isolated feed small} "modesw: parameter feed names a biasnet set of 1 segments*even count"
case modesw_view_substrate {tilco::modesw_view [checked modesw]} tilco_modesw
case modesw_view_isolated {tilco::modesw_view [checked modesw well isolated]} tilco_modesw_iso
case modesw_symbol_isolated {tilco::modesw_symbol [checked modesw ron 1.0 well isolated]} "W 1600 L 0.15 RW 0.35 RL 96.48"
case modesw_symbol_substrate {tilco::modesw_symbol [checked modesw ron 1.0]} "W 1600 L 0.15"

# biasnet sizing at tt: (20000 / 4 - 345.83 / (0.689 + 0.1558)) * 0.689 / 325 - 0.247 = 9.485 um
case biasnet_length_from_value {dict get [checked biasnet value 20000 w 0.69 segments 4] l} 9.49
case biasnet_total_length {dict get [checked biasnet value 20000 w 0.69 segments 4] length} 37.96
case biasnet_w_pdk {dict get [checked biasnet w 0.350] w} 0.35
rejects biasnet_w_not_pdk {checked biasnet w 0.70} "biasnet: parameter w is 0.70, not a PDK width (0.35, 0.69, 1.41, 2.85, 5.73)"
rejects biasnet_w_text {checked biasnet w wide} "biasnet: parameter w must be a number*"
case biasnet_segments_one {dict get [checked biasnet value 3000 segments 1] segments} 1
rejects biasnet_segments_zero {checked biasnet segments 0} "biasnet: parameter segments is 0, below the minimum of 1"
rejects biasnet_segments_fraction {checked biasnet segments 2.5} "biasnet: parameter segments must be a whole number*"
# 1457 ohm in one 0.35 um segment rounds to 0.50 um, 1456 ohm to 0.49 um
case biasnet_length_at_minimum {dict get [checked biasnet value 1457 w 0.35 segments 1] l} 0.5
rejects biasnet_length_below_minimum {checked biasnet value 1456 w 0.35 segments 1} "biasnet: parameter value 1456 ohm gives segments of 0.494 um (segments 1), below the minimum length of 0.5 um"
rejects biasnet_value_zero {checked biasnet value 0} "biasnet: parameter value must be a positive resistance*"
rejects biasnet_value_text {checked biasnet value 20k} "biasnet: parameter value must be a positive resistance*"
rejects biasnet_tolerance_zero {checked biasnet tolerance 0} "biasnet: parameter tolerance must be a percentage*"
rejects biasnet_tolerance_full {checked biasnet tolerance 100} "biasnet: parameter tolerance must be a percentage*"
rejects biasnet_axis {checked biasnet axis x=1} "biasnet: parameter axis is 'x=1', not one of x=0"
rejects biasnet_ring {checked biasnet ring nwell} "biasnet: parameter ring is 'nwell', not one of ptap"
rejects biasnet_missing_key {tilco::biasnet_check {value 20000 w 0.69 segments 4 tolerance 20 axis x=0}} "biasnet: parameter ring is missing"
rejects biasnet_unknown_key {checked biasnet l 10} "biasnet: parameter l is not known"

# mimbank targets
case mimbank_lsb_ff_tiny {dict get [checked mimbank lsb_ff 0.001] lsb_ff} 0.001
rejects mimbank_lsb_ff_zero {checked mimbank lsb_ff 0} "mimbank: parameter lsb_ff must be a positive capacitance in fF, not '0'"
rejects mimbank_lsb_ff_negative {checked mimbank lsb_ff -30} "mimbank: parameter lsb_ff must be a positive capacitance*"
rejects mimbank_lsb_ff_text {checked mimbank lsb_ff 30fF} "mimbank: parameter lsb_ff must be a positive capacitance*"
case mimbank_tolerance_low {dict get [checked mimbank tolerance 0.01] tolerance} 0.01
case mimbank_tolerance_high {dict get [checked mimbank tolerance 99.99] tolerance} 99.99
rejects mimbank_tolerance_zero {checked mimbank tolerance 0} "mimbank: parameter tolerance must be a percentage between 0 and 100, not '0'"
rejects mimbank_tolerance_full {checked mimbank tolerance 100} "mimbank: parameter tolerance must be a percentage*"
rejects mimbank_tolerance_text {checked mimbank tolerance high} "mimbank: parameter tolerance must be a percentage*"
rejects mimbank_missing_lsb_ff {
    tilco::mimbank_check {array vco l 0.15 finger_width 6.5 fingers {3 9 16 32} hold hold tolerance 25 axis x=0 ring ptap}
} "mimbank: parameter lsb_ff is missing"
rejects mimbank_missing_tolerance {
    tilco::mimbank_check {array vco l 0.15 finger_width 6.5 fingers {3 9 16 32} hold hold lsb_ff 30 axis x=0 ring ptap}
} "mimbank: parameter tolerance is missing"

# mimbank sizes
case mimbank_fingers_at_minimum {dict get [checked mimbank fingers {2 2 2 2}] switch_widths} "13.0 13.0 13.0 13.0"
rejects mimbank_fingers_below_minimum {checked mimbank fingers {1 9 16 32}} "mimbank: parameter fingers holds '1', not a whole number of at least 2"
rejects mimbank_fingers_three_bits {checked mimbank fingers {3 9 16}} "mimbank: parameter fingers must list the switch fingers of 4 bits, not '3 9 16'"
rejects mimbank_fingers_text {checked mimbank fingers {3 9 16 many}} "mimbank: parameter fingers holds 'many'*"
rejects mimbank_unknown_array {checked mimbank array nokit} "mimbank: parameter array: mimarray: no parameter set named nokit"
rejects mimbank_unknown_hold {checked mimbank hold nokit} "mimbank: parameter hold: biasnet: no parameter set named nokit"
rejects mimbank_hold_odd_segments {checked mimbank hold small} "mimbank: parameter hold names a biasnet set of 1 segments*"
rejects mimbank_axis_off_centre {checked mimbank axis x=1} "mimbank: parameter axis is 'x=1', but the bank is drawn about x=0"

# mimarray sizes and placement
case mimarray_unit_at_minimum {dict get [checked mimarray unit 4] unit} 4
rejects mimarray_unit_below_minimum {checked mimarray unit 3.99} "mimarray: parameter unit is 3.99, below the minimum of 4.0"
rejects mimarray_unit_above_maximum {checked mimarray unit 30.01} "mimarray: parameter unit is 30.01, above the generator's largest unit of 30"
rejects mimarray_unit_odd_grid {checked mimarray unit 6.005} "mimarray: parameter unit is 6.005 um, not a multiple of 10 nm*"
rejects mimarray_too_many_units {checked mimarray rows 3 columns 4} "mimarray: parameter groups needs 15 units, more than the 3 x 4 positions of a half"
rejects mimarray_three_groups {checked mimarray groups {1 2 4}} "mimarray: parameter groups must list 4 unit counts, not '1 2 4'"
rejects mimarray_group_zero {checked mimarray groups {0 2 4 8}} "mimarray: parameter groups holds '0', not a positive whole number"
rejects mimarray_ring {checked mimarray ring ptap} "mimarray: parameter ring is 'ptap', not one of none"

# even groups sit about the centre of the half, odd ones as near as they can
proc centroid {placement group} {
    set rows {}
    set columns {}
    dict for {position value} $placement {
        if {$value ne $group} continue
        lassign [split $position ,] row column
        lappend rows $row
        lappend columns $column
    }
    list [expr {[tcl::mathop::+ {*}$rows] / double([llength $rows])}] \
        [expr {[tcl::mathop::+ {*}$columns] / double([llength $columns])}]
}
set placement [tilco::mimarray_place 4 4 {1 2 4 8}]
case place_group_1_centred {centroid $placement 1} "1.5 1.5"
case place_group_2_centred {centroid $placement 2} "1.5 1.5"
case place_group_3_centred {centroid $placement 3} "1.5 1.5"
case place_group_0_next_to_centre {centroid $placement 0} "1.0 1.0"
case place_one_spare {llength [lsearch -all [dict values $placement] spare]} 1
case place_odd_centre_taken {dict get [tilco::mimarray_place 3 3 {1 2 2 4}] 1,1} 0
set placement [tilco::mimarray_place 2 2 {1 1 1 1}]
case place_singles_fill {lsort [dict values $placement]} "0 1 2 3"

# ring sizes
case ring_nwell_at_minimum {dict get [checked ring ring nwell width 3 height 3] width} 3
rejects ring_nwell_below_minimum {checked ring ring nwell width 2.99 height 3} "ring: parameter width is 2.99, below the minimum of 3.0"
rejects ring_ptap_below_minimum {checked ring width 0.99} "ring: parameter width is 0.99, below the minimum of 1.0"
rejects ring_odd_grid {checked ring width 20.005} "ring: parameter width is 20.005 um, which does not centre on the 5 nm grid"
rejects ring_kind {checked ring ring nokit} "ring: parameter ring is 'nokit', not one of ptap, nwell"

# parameter files
rejects unknown_set {tilco::resolve xpair nokit} "xpair: no parameter set named nokit"
rejects unknown_primitive {tilco::sets nothing} "nothing: no parameter file*"

# every set is a cell of the library sign-off
set config [read [open [file join $root signoff prims.toml]]]
foreach params [tilco::cells] {
    set cell [dict get $params cell]
    case "signoff_lists_$cell" {regexp "\"$cell\"" $config} 1
}

# every biasnet set has its bench and both rows at value +- tolerance
foreach params [tilco::cells] {
    if {[dict get $params primitive] ne "biasnet"} continue
    set set [dict get $params set]
    set value [dict get $params value]
    set tolerance [dict get $params tolerance]
    case "signoff_bench_res_$set" {
        regexp "command = \"tclsh benches/res.tcl tilco_biasnet_$set\"" $config
    } 1
    case "signoff_max_res_$set" {
        if {![regexp "name = \"res_$set\"\nfigure = \"res_$set.res_ohm\"\nmax = (\\S+)\n" $config -> limit]} {
            error "no row res_$set with a max"
        }
        expr {abs($limit - $value * (1 + $tolerance / 100.0)) < 1e-6}
    } 1
    case "signoff_min_res_$set" {
        if {![regexp "name = \"res_low_$set\"\nfigure = \"res_$set.res_low_ohm\"\nmin = (\\S+)\n" $config -> limit]} {
            error "no row res_low_$set with a min"
        }
        expr {abs($limit - $value * (1 - $tolerance / 100.0)) < 1e-6}
    } 1
}

# every mimarray set has its bench and both unit rows at unit_ff +- tolerance
foreach params [tilco::cells] {
    if {[dict get $params primitive] ne "mimarray"} continue
    set set [dict get $params set]
    set value [dict get $params unit_ff]
    set tolerance [dict get $params tolerance]
    case "signoff_bench_cap_$set" {
        regexp "command = \"tclsh benches/cap.tcl tilco_mimarray_$set\"" $config
    } 1
    case "signoff_max_cunit_$set" {
        if {![regexp "name = \"cunit_high_$set\"\nfigure = \"cap_$set.unit_high_ff\"\nmax = (\\S+)\n" $config -> limit]} {
            error "no row cunit_high_$set with a max"
        }
        expr {abs($limit - $value * (1 + $tolerance / 100.0)) < 1e-6}
    } 1
    case "signoff_min_cunit_$set" {
        if {![regexp "name = \"cunit_low_$set\"\nfigure = \"cap_$set.unit_low_ff\"\nmin = (\\S+)\n" $config -> limit]} {
            error "no row cunit_low_$set with a min"
        }
        expr {abs($limit - $value * (1 - $tolerance / 100.0)) < 1e-6}
    } 1
}

# every mimbank set has its bench, both LSB rows at lsb_ff +- tolerance and
# the ratio, dnl and hold rows
foreach params [tilco::cells] {
    if {[dict get $params primitive] ne "mimbank"} continue
    set set [dict get $params set]
    set lsb [dict get $params lsb_ff]
    set tolerance [dict get $params tolerance]
    case "signoff_bench_bank_$set" {
        regexp "command = \"tclsh benches/bank.tcl tilco_mimbank_$set\"" $config
    } 1
    case "signoff_max_lsb_$set" {
        if {![regexp "name = \"lsb_high_$set\"\nfigure = \"bank_$set.lsb_ff\"\nmax = (\\S+)\n" $config -> limit]} {
            error "no row lsb_high_$set with a max"
        }
        expr {abs($limit - $lsb * (1 + $tolerance / 100.0)) < 1e-6}
    } 1
    case "signoff_min_lsb_$set" {
        if {![regexp "name = \"lsb_low_$set\"\nfigure = \"bank_$set.lsb_ff\"\nmin = (\\S+)\n" $config -> limit]} {
            error "no row lsb_low_$set with a min"
        }
        expr {abs($limit - $lsb * (1 - $tolerance / 100.0)) < 1e-6}
    } 1
    foreach {row figure bound limit} {ratio ratio_err_pct max 2.0 dnl dnl_lsb max 0.5 hold_low hold_low_v min 0.6
            hold_high hold_high_v max 1.1} {
        case "signoff_${row}_$set" {
            regexp "name = \"${row}_$set\"\nfigure = \"bank_$set.$figure\"\n$bound = $limit\n" $config
        } 1
    }
}

# varactor limits
case varactor_w_at_minimum {dict get [checked varactor w 1.0] w} 1.0
rejects varactor_w_below_minimum {checked varactor w 0.99} "varactor: parameter w is 0.99, below the minimum of 1.0"
case varactor_w_at_maximum {dict get [checked varactor w 20] w} 20
rejects varactor_w_above_maximum {checked varactor w 20.01} "varactor: parameter w is 20.01, above the 20 um*"
case varactor_l_at_minimum {dict get [checked varactor l 0.18] l} 0.18
rejects varactor_l_below_minimum {checked varactor l 0.17} "varactor: parameter l is 0.17, below the minimum of 0.18"
case varactor_l_at_maximum {dict get [checked varactor l 2] l} 2
rejects varactor_l_above_maximum {checked varactor l 2.01} "varactor: parameter l is 2.01, above the 2 um*"
rejects varactor_l_off_centre {checked varactor l 0.185} "varactor: parameter l is 0.185 um, not a multiple of 10 nm*"
rejects varactor_w_off_grid {checked varactor w 2.002} "varactor: parameter w is 2.002 um, off the 5 nm grid"
case varactor_columns {dict get [checked varactor fingers 192 rows 8] columns} 24
rejects varactor_rows_uneven {checked varactor fingers 190 rows 8} "varactor: parameter fingers is 190, which does not fill 8 rows evenly"
rejects varactor_fingers_zero {checked varactor fingers 0} "varactor: parameter fingers is 0, below the minimum of 1"
case varactor_vg_at_zero {dict get [checked varactor vg 0] vg} 0
case varactor_vg_at_top {dict get [checked varactor vg 1.8] vg} 1.8
rejects varactor_vg_above_top {checked varactor vg 1.81} "varactor: parameter vg must be a gate voltage from 0 to 1.8 V, not '1.81'"
rejects varactor_vg_below_zero {checked varactor vg -0.01} "varactor: parameter vg must be a gate voltage*"
rejects varactor_targets_two {checked varactor c_ff {300 200}} "varactor: parameter c_ff must list 3 values*"
rejects varactor_targets_zero {checked varactor c_ff {300 200 0}} "varactor: parameter c_ff holds '0', not a positive number"
rejects varactor_tolerance_text {checked varactor tolerance {40 10 wide}} "varactor: parameter tolerance holds 'wide'*"
rejects varactor_ratio_zero {checked varactor ratio 0} "varactor: parameter ratio must be a positive number, not '0'"
rejects varactor_span_text {checked varactor span_ff many} "varactor: parameter span_ff must be a positive number*"
rejects varactor_ring {checked varactor ring ptap} "varactor: parameter ring is 'ptap', not one of nwell"
rejects varactor_axis {checked varactor axis x=1} "varactor: parameter axis is 'x=1', but the pair is drawn about x=0"
rejects varactor_unknown_key {checked varactor nf 4} "varactor: parameter nf is not known"

# every varactor set has its bench, both rows of each point at c_ff +-
# tolerance, and the ratio and span rows
foreach params [tilco::cells] {
    if {[dict get $params primitive] ne "varactor"} continue
    set set [dict get $params set]
    case "signoff_bench_var_$set" {
        regexp "command = \"tclsh benches/var.tcl tilco_varactor_$set\"" $config
    } 1
    foreach point {0v 0v9 1v8} target [dict get $params c_ff] tolerance [dict get $params tolerance] {
        foreach {side bound sign} {high max 1 low min -1} {
            case "signoff_${side}_var_${point}_$set" {
                if {![regexp "name = \"var_${point}_${side}_$set\"\nfigure = \"var_$set.c_${point}_ff\"\n$bound = (\\S+)\n" $config -> limit]} {
                    error "no row var_${point}_${side}_$set with a $bound"
                }
                expr {abs($limit - $target * (1 + $sign * $tolerance / 100.0)) < 1e-6}
            } 1
        }
    }
    foreach {row figure key} {ratio ratio ratio span span_ff span_ff} {
        case "signoff_var_${row}_$set" {
            regexp "name = \"var_${row}_$set\"\nfigure = \"var_$set.$figure\"\nmin = [dict get $params $key]\n" $config
        } 1
    }
}

# spiral limits
case spiral_width_at_minimum {dict get [checked spiral width 1.6 branch_width 1.6] width} 1.6
rejects spiral_width_below_minimum {checked spiral width 1.59} "spiral: parameter width is 1.59, below the minimum of 1.6"
rejects spiral_width_off_centre {checked spiral width 10.005} "spiral: parameter width is 10.005 um, not a multiple of 10 nm*"
case spiral_spacing_at_minimum {dict get [checked spiral spacing 1.6] spacing} 1.6
rejects spiral_spacing_below_minimum {checked spiral spacing 1.595} "spiral: parameter spacing is 1.595, below the minimum of 1.6"
rejects spiral_kind {checked spiral kind octagon} "spiral: parameter kind is 'octagon', not one of plain, star"
rejects spiral_turns_zero {checked spiral turns 0} "spiral: parameter turns is 0, below the minimum of 1"
rejects spiral_size_odd {checked spiral size 200.005} "spiral: parameter size is 200.005 um, not a multiple of 10 nm"
# the inner edge of the innermost of 2 turns, 10 um wide and 2 um apart, lies
# at size / 2 - 22 um and needs 7 + 20 + 1.6 um from the axis, so size
# 101.2 um is the least
case spiral_size_at_minimum {dict get [checked spiral size 101.2] size} 101.2
rejects spiral_size_below_minimum {checked spiral size 101.19} "spiral: the innermost turn has a half size of * too small for its pads*"
case spiral_crossover_strip {dict get [checked spiral width 10 branch_width 10] crossover} 17.0
# met4 twins: b and v of a star, and up to every turn of the A winding
set star_targets {kind star l_nh {a {2 2 2} b {1 1 1}} q_min {a {1 1 1} b {1 1 1}} size 300
    matrix_nh {l_aa {3 3 3} l_bb {1 1 1} m {0.5 0.5 0.5}} modes_nh {low 2 mid 1 high 1} mode_q_min {low 1 mid 1 high 1}
    loop_q {low 1 mid 1 high 1}}
case spiral_loop_q_star {dict get [checked spiral {*}$star_targets loop_q {low 9 mid 12 high 14}] loop_q} {low 9 mid 12 high 14}
case spiral_loop_q_plain {dict get [checked spiral loop_q {a {5 8 10}}] loop_q} {a {5 8 10}}
rejects spiral_loop_q_missing_mode {checked spiral {*}$star_targets loop_q {low 9 mid 12}} \
    "spiral: parameter loop_q must give low, mid, high for a star spiral, not 'low 9 mid 12'"
rejects spiral_loop_q_plain_short {checked spiral loop_q {a {5 8}}} \
    "spiral: parameter loop_q must give 3 values, one per band, for a, not '5 8'"
rejects spiral_loop_q_zero {checked spiral {*}$star_targets loop_q {low 9 mid 0 high 14}} \
    "spiral: parameter loop_q holds '0' for mid, not a positive number"
rejects spiral_loop_q_garbled {checked spiral {*}$star_targets loop_q {low 9 mid 12 high}} \
    "spiral: parameter loop_q must give low, mid, high for a star spiral, not 'low 9 mid 12 high'"

# the loop check judges the vco set against a Q no lower than any corner's
case spiral_vco_loop_q_above_record {
    set table [source [file join $root design parasitics.tcl]]
    set params [tilco::resolve spiral vco]
    set low {}
    dict for {mode value} [dict get $params loop_q] {
        foreach corner {tt ss ff} {
            if {[dict get $table parts spiral $corner q_$mode] > $value} {
                lappend low "$mode $corner"
            }
        }
    }
    set low
} {}

case spiral_stack_short_branches {dict get [checked spiral {*}$star_targets stack {v b}] stack} {v b}
rejects spiral_stack_a {checked spiral {*}$star_targets stack {a}} "spiral: parameter stack names 'a', not a short branch of a star spiral (b, v)"
rejects spiral_stack_plain {checked spiral stack {b}} "spiral: parameter stack names 'b', not a short branch of a plain spiral ()"
rejects spiral_stack_twice {checked spiral {*}$star_targets stack {b b}} "spiral: parameter stack must list branches once each, not 'b b'"
case spiral_stack_turns_all {dict get [checked spiral turns 2 stack_turns 2] stack_turns} 2
rejects spiral_stack_turns_past {checked spiral turns 2 stack_turns 3} "spiral: parameter stack_turns is 3, more than the 2 turns of the A winding"
rejects spiral_stack_turns_negative {checked spiral stack_turns -1} "spiral: parameter stack_turns is -1, below the minimum of 0"
case spiral_q_tt {dict get [checked spiral q_tt {a {2g6 5}}] q_tt} {a {2g6 5}}
rejects spiral_q_tt_band {checked spiral q_tt {a {2g7 5}}} "spiral: parameter q_tt must give branch a a band (1g6, 2g6 or 3g9) and a positive Q, not '2g7 5'"
rejects spiral_q_tt_branch {checked spiral q_tt {b {2g6 5}}} "spiral: parameter q_tt names 'b', not a guarded branch of a plain spiral"
rejects spiral_q_tt_trunk {checked spiral {*}$star_targets q_tt {v {2g6 5}}} "spiral: parameter q_tt names 'v', not a guarded branch of a star spiral"
rejects spiral_q_tt_zero {checked spiral q_tt {a {2g6 0}}} "spiral: parameter q_tt must give branch a a band*"
# a twin doubles each stacked wire on met4 between the same two nodes, and
# stack_turns counts from the inside, so one of two turns twins a1, which
# ends in the common node
case spiral_twins {
    set plan [tilco::spiral_plan [checked spiral {*}$star_targets stack {b} stack_turns 1]]
    set found {}
    foreach wire [dict get $plan wires] {
        lassign $wire layer width points one two part
        if {$layer eq "metal4" && $part ne "jog"} {
            lappend found [list $part $one $two]
        }
    }
    lsort $found
} {{a1 x0b_n c_n} {a1 x0b_p c_p} {b c_n b_n} {b c_p b_p}}
# with two turns of B, the twins of b run through its crossover and those of
# v join the columns to the supply pad, whose metal holds via4
case spiral_twins_b_winding {
    set plan [tilco::spiral_plan [checked spiral {*}$star_targets stack {b v} b_turns 2]]
    set found {}
    foreach wire [dict get $plan wires] {
        lassign $wire layer width points one two part
        if {$layer eq "metal4" && $part ne "jog"} {
            lappend found [list $part $one $two]
        }
    }
    foreach pad [dict get $plan pads] {
        if {[lindex $pad 0] eq "v"} {
            lappend found [list v via [lindex $pad 3]]
        }
    }
    lsort $found
} {{b c_n x2a_n} {b c_p x2a_p} {b x2b_n b_n} {b x2b_p b_p} {v c_n v} {v c_p v} {v via 1}}
rejects spiral_targets_branches {checked spiral kind star size 300} "spiral: parameter l_nh must give a, b for a star spiral*"
rejects spiral_targets_trunk {checked spiral {*}$star_targets l_nh {a {2 2 2} b {1 1 1} v {1 1 1}}} \
    "spiral: parameter l_nh must give a, b for a star spiral*"

# the star: the B winding separation um inside the A winding, with the trunk
# between them, a branch width wide and a spacing clear of each (10 + 2 * 2)
case spiral_b_turns_least {dict get [checked spiral {*}$star_targets b_turns 1] b_turns} 1
rejects spiral_b_turns_zero {checked spiral {*}$star_targets b_turns 0} "spiral: parameter b_turns is 0, below the minimum of 1"
rejects spiral_b_turns_garbled {checked spiral {*}$star_targets b_turns two} "spiral: parameter b_turns must be a whole number, not 'two'"
case spiral_separation_least {dict get [checked spiral {*}$star_targets separation 14] separation} 14
rejects spiral_separation_short {checked spiral {*}$star_targets separation 13.99} \
    "spiral: parameter separation is 13.99 um, below the 14 um that the trunk needs"
rejects spiral_separation_garbled {checked spiral {*}$star_targets separation wide} "spiral: parameter separation must be a number, not 'wide'"
rejects spiral_separation_off_centre {checked spiral {*}$star_targets separation 40.005} \
    "spiral: parameter separation is 40.005 um, not a multiple of 10 nm"
# three turns of B inside one of A at size 300: the innermost half size is
# 150 - 10 - 40 - 3 * 10 - 2 * 2 + 5 = 71 um against 17 + 20 + 2 = 39 um
case spiral_b_turns_fit {
    lindex [dict get [tilco::spiral_tracks [checked spiral {*}$star_targets turns 1 b_turns 3]] tracks] end
} [list [tilco::iu 71] [tilco::iu 10]]
rejects spiral_b_turns_past {checked spiral {*}$star_targets turns 1 b_turns 7} "spiral: the innermost turn has a half size of *"
rejects spiral_matrix_missing {checked spiral {*}$star_targets matrix_nh {l_aa {3 3 3} l_bb {1 1 1}}} \
    "spiral: parameter matrix_nh must give l_aa, l_bb, m for a star spiral*"
rejects spiral_matrix_two {checked spiral {*}$star_targets matrix_nh {l_aa {3 3} l_bb {1 1 1} m {1 1 1}}} \
    "spiral: parameter matrix_nh must list 3 values for l_aa, one per band*"
case spiral_matrix_negative_m {dict get [checked spiral {*}$star_targets matrix_nh {l_aa {3 3 3} l_bb {1 1 1} m {-0.1 0 0.1}}] matrix_nh m} {-0.1 0 0.1}
rejects spiral_matrix_plain {checked spiral matrix_nh {l_aa {3 3 3}}} "spiral: parameter matrix_nh must be empty for a plain spiral*"
rejects spiral_modes_missing {checked spiral {*}$star_targets modes_nh {low 2 mid 1}} \
    "spiral: parameter modes_nh must give the modes low, mid, high for a star spiral*"
rejects spiral_modes_garbled {checked spiral {*}$star_targets modes_nh {low 2 mid x high 1}} \
    "spiral: parameter modes_nh holds 'x' for mode mid, not a positive number"
rejects spiral_mode_q_zero {checked spiral {*}$star_targets mode_q_min {low 1 mid 0 high 1}} \
    "spiral: parameter mode_q_min holds '0' for mode mid, not a positive number"
case spiral_mode_q_tt {dict get [checked spiral {*}$star_targets mode_q_tt {mid 6.5}] mode_q_tt} {mid 6.5}
rejects spiral_mode_q_tt_unknown {checked spiral {*}$star_targets mode_q_tt {middle 6.5}} \
    "spiral: parameter mode_q_tt names 'middle', not a mode of a star spiral"
rejects spiral_mode_q_tt_plain {checked spiral mode_q_tt {mid 6.5}} "spiral: parameter mode_q_tt names 'mid', not a mode of a plain spiral"
case spiral_mode_tolerance_least {dict get [checked spiral {*}$star_targets mode_tolerance 0.01] mode_tolerance} 0.01
rejects spiral_mode_tolerance_whole {checked spiral {*}$star_targets mode_tolerance 100} "spiral: parameter mode_tolerance must be a percentage*"
rejects spiral_targets_two {checked spiral l_nh {a {2 2}}} "spiral: parameter l_nh must list 3 values for a, one per band*"
rejects spiral_targets_zero {checked spiral q_min {a {1 0 1}}} "spiral: parameter q_min holds '0' for a, not a positive number"
rejects spiral_tolerance_whole {checked spiral l_tolerance 100} "spiral: parameter l_tolerance must be a percentage*"
rejects spiral_ring {checked spiral ring ptap} "spiral: parameter ring is 'ptap', not one of ptap_open"
rejects spiral_axis {checked spiral axis x=1} "spiral: parameter axis is 'x=1', but the spiral is drawn about x=0"
rejects spiral_unknown_key {checked spiral shape octagon} "spiral: parameter shape is not known"

# every spiral set has its bench and, for each branch and band, an
# inductance row at l_nh +- l_tolerance and a Q row at q_min
set bands {1g6 2g6 3g9}
foreach params [tilco::cells] {
    if {[dict get $params primitive] ne "spiral"} continue
    set set [dict get $params set]
    set tolerance [dict get $params l_tolerance]
    case "signoff_bench_spiral_$set" {
        regexp "command = \"tclsh benches/spiral.tcl tilco_spiral_$set\"" $config
    } 1
    dict for {branch targets} [dict get $params l_nh] {
        foreach band $bands target $targets least [dict get $params q_min $branch] {
            case "signoff_spiral_l_${branch}_${band}_$set" {
                if {![regexp "name = \"spiral_l_${branch}_${band}_$set\"\nfigure = \"spiral_$set.l_${branch}_${band}_nh\"\nmin = (\\S+)\nmax = (\\S+)\n" $config -> low high]} {
                    error "no row spiral_l_${branch}_${band}_$set with a min and a max"
                }
                expr {abs($low - $target * (1 - $tolerance / 100.0)) < 1e-4 * $target \
                    && abs($high - $target * (1 + $tolerance / 100.0)) < 1e-4 * $target}
            } 1
            case "signoff_spiral_q_${branch}_${band}_$set" {
                regexp "name = \"spiral_q_${branch}_${band}_$set\"\nfigure = \"spiral_$set.q_${branch}_$band\"\nmin = $least\n" $config
            } 1
        }
    }
    # a tt target is a row of its own at tt alone
    dict for {branch target} [dict get $params q_tt] {
        lassign $target band least
        case "signoff_spiral_q_${branch}_${band}_${set}_tt" {
            regexp "name = \"spiral_q_${branch}_${band}_${set}_tt\"\nfigure = \"spiral_$set.q_${branch}_$band\"\nmin = $least\ncorners = \\\[\"tt\"\\\]\n" $config
        } 1
    }
    # a star's port matrix at each band within l_tolerance, and each mode at
    # its band within mode_tolerance with its least Q, at every corner and
    # at tt alone
    dict for {entry values} [dict get $params matrix_nh] {
        foreach band $bands target $values {
            case "signoff_spiral_${entry}_${band}_$set" {
                if {![regexp "name = \"spiral_${entry}_${band}_$set\"\nfigure = \"spiral_$set.${entry}_${band}_nh\"\nmin = (\\S+)\nmax = (\\S+)\n" $config -> low high]} {
                    error "no row spiral_${entry}_${band}_$set with a min and a max"
                }
                set spread [expr {abs($target) * $tolerance / 100.0}]
                expr {abs($low - ($target - $spread)) < 1e-4 * abs($target) && abs($high - ($target + $spread)) < 1e-4 * abs($target)}
            } 1
        }
    }
    dict for {mode target} [dict get $params modes_nh] {
        set spread [dict get $params mode_tolerance]
        case "signoff_spiral_l_${mode}_$set" {
            if {![regexp "name = \"spiral_l_${mode}_$set\"\nfigure = \"spiral_$set.l_${mode}_nh\"\nmin = (\\S+)\nmax = (\\S+)\n" $config -> low high]} {
                error "no row spiral_l_${mode}_$set with a min and a max"
            }
            expr {abs($low - $target * (1 - $spread / 100.0)) < 1e-4 * $target \
                && abs($high - $target * (1 + $spread / 100.0)) < 1e-4 * $target}
        } 1
        case "signoff_spiral_q_${mode}_$set" {
            regexp "name = \"spiral_q_${mode}_$set\"\nfigure = \"spiral_$set.q_$mode\"\nmin = [dict get $params mode_q_min $mode]\n" $config
        } 1
    }
    dict for {mode least} [dict get $params mode_q_tt] {
        case "signoff_spiral_q_${mode}_${set}_tt" {
            regexp "name = \"spiral_q_${mode}_${set}_tt\"\nfigure = \"spiral_$set.q_$mode\"\nmin = $least\ncorners = \\\[\"tt\"\\\]\n" $config
        } 1
    }
}

# the vco set's modes are the design code's, so a stale target fails
case spiral_vco_modes_from_design {
    set design [source [file join $root build design matrix.tcl]]
    set params [tilco::resolve spiral vco]
    set worst 0
    foreach mode {low mid high} {
        set worst [expr {max($worst, abs([dict get $params modes_nh $mode] / [dict get $design ${mode}_nh] - 1))}]
    }
    expr {$worst < 5e-4}
} 1
