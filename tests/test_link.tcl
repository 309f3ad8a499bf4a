source [file join [file dirname [info script]] lib.tcl]
source [file join $root model link.tcl]

set build [expr {[info exists env(TILCO_BUILD)] ? $env(TILCO_BUILD) : [file join $root build]}]
set folder [file join $build tests link]
file delete -force $folder
file mkdir $folder
set combined [file join $env(PDK_ROOT) sky130A libs.tech combined]

# Loop inductance of 100 um of 10 um lines at 20 um pitch against Grover's
# formulas, t 0.845 um of met4:
#   self of a bar, 2e-13 * 100 * (ln(200 / 10.845) + 0.50049 + 10.845 / 300)
#     = 2e-13 * 100 * (2.914613 + 0.50049 + 0.03615) = 69.0251 pH
#   mean distance of the strips, ln(20 / g) = (1/12) 0.5^2 + (1/60) 0.5^4
#     + (1/168) 0.5^6 + (1/360) 0.5^8 = 0.0219789, so g = 19.5652 um
#   mutual of the bars, 2e-13 * (100 asinh(100 / g) - sqrt(100^2 + g^2) + g)
#     = 2e-13 * (233.39994 - 101.89601 + 19.5652) = 30.2138 pH
#   loop, 2 (69.0251 - 30.2138) = 77.623 pH
case link_loop_grover_100um {
    near [dict get [link::figures length 100] l_nh] 0.077623 0.05
} ok

# a wider gap weakens the mutual term, so the loop grows
case link_loop_grows_with_gap {
    expr {[dict get [link::figures spacing 20] l_nh] > [dict get [link::figures spacing 10] l_nh]}
} 1

case link_defaults {
    expr {[link::figures] eq [link::figures length 300 width 10 spacing 10]}
} 1

# One line of the default link against the kit's typical met4 sheet, read
# from libs.tech/combined/continuous/parameters_res_nom.spice
# (sw_sky130_fd_pr__res_generic_m4_rs = {0.046+corner_factor*0.0}): 300 / 10
# = 30 squares, so 1.38 ohm.
proc kit_sheet {} {
    set text [bench::read_text link [file join $::combined continuous parameters_res_nom.spice] "model file"]
    if {![regexp {sw_sky130_fd_pr__res_generic_m4_rs = \{([0-9.]+)\+} $text -> sheet]} {
        error "no res_generic_m4 sheet resistance in parameters_res_nom.spice"
    }
    return $sheet
}
case link_r_sheet_hand {
    near [dict get [link::figures] r_ohm] [expr {30 * [kit_sheet]}] 1e-6
} ok

# The link's lines through the kit at tt: one line held at 10 mV for its
# resistance, and a second copy driven from a_p to a_n with both b ends
# joined for its loop inductance at 2.6 GHz.
proc link_run {corner} {
    set header [bench::corner_header link $corner [file join $::folder header_$corner.spice]]
    set deck [list "* link resistance and loop inductance" ".include \"$header\"" \
        [link::netlist dc {d_a_p d_b_p d_a_n d_b_n}] "va d_a_p 0 0.01" "vb d_b_p 0 0" "vn d_a_n d_b_n 0" "rn d_b_n 0 1" \
        [link::netlist ac {a_p b a_n b}] "il a_n a_p dc 0 ac 1" "rtie a_n 0 1e9" \
        .control "set num_threads=1" "set numdgt=10" op "let r_ohm = 0.01 / i(vb)" "print r_ohm" \
        "ac lin 1 2.6e9 2.6e9" "let l_nh = imag(v(a_p) - v(a_n)) / (2 * pi * 2.6e9) * 1e9" "print l_nh" .endc .end]
    set log [bench::simulate link [join $deck \n]\n $::folder link_$corner]
    return [dict create r_ohm [bench::printed link $log r_ohm figure] l_nh [bench::printed link $log l_nh figure]]
}
if {[catch {link_run tt} typical]} {
    set typical [dict create error $typical]
}
proc simulated {name} {
    if {[dict exists $::typical error]} {
        error [dict get $::typical error]
    }
    return [dict get $::typical $name]
}

# The kit narrows the line by 0.025 um (m4_dw), 0.25 % more resistance, and
# ngspice takes the temperature coefficients from tnom, 27 C, which is the
# temperature of tt.
case link_r_kit_tt {
    near [simulated r_ohm] [expr {30 * [kit_sheet]}] 0.005
} ok

# ngspice's coupled inductors against the partial-inductance figure
case link_l_simulated_tt {
    near [simulated l_nh] [dict get [link::figures] l_nh] 1e-4
} ok

set lines [link::netlist sz_p {a_p b_p a_n b_n} length 280]
case link_netlist_resistors {
    regexp -all -line {^Rsz_p_([pn]) (a_p|a_n) sz_p_\1_l sky130_fd_pr__res_generic_m4 w=10 l=280$} $lines
} 2
case link_netlist_inductors {
    regexp -all -line {^Lsz_p_([pn]) sz_p_\1_l (b_p|b_n) \S+$} $lines
} 2
case link_netlist_coupling {
    regexp -line {^Ksz_p Lsz_p_p Lsz_p_n (\S+)$} $lines -> k
    expr {$k > 0 && $k < 1}
} 1

rejects link_rejects_negative_length {link::figures length -300} "link: length is -300, not positive"
rejects link_rejects_text_width {link::figures width ten} "link: width is 'ten', not a number"
rejects link_rejects_zero_spacing {link::netlist sz {a b c d} spacing 0} "link: spacing is 0, not positive"
rejects link_rejects_missing_value {link::figures length} "link: the options 'length' are not key value pairs"
rejects link_rejects_unknown_option {link::figures gap 10} "link: unknown option 'gap', not one of length, width, spacing"
rejects link_rejects_three_nodes {link::netlist sz {a_p b_p a_n}} "link: the nodes 'a_p b_p a_n' are not {p_in p_out n_in n_out}"
rejects link_rejects_empty_prefix {link::netlist {} {a_p b_p a_n b_n}} "link: the prefix '' is not a word"
rejects link_rejects_node_name {link::netlist sz {a_p b_p a_n {b n}}} "link: the node 'b n' is not a SPICE node name"
