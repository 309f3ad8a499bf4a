# Magic script of the smallest varactor layout whose resistance extraction
# crashes, drawn by tests/test_crash.tcl and written to varactor_body.gds in
# the current folder. One cap_var_lvt finger from the kit's generator, with
# ports on its gate (g) and well (w), beside a p-tap square that names the
# substrate (b). Magic gives the finger the substrate as its body terminal,
# so the port b makes the resistance step walk a net that holds the
# varactor, and it crashes there. With b left unlabelled it does not.
package require tilco

proc body_rect {layer x0 y0 x1 y1} {
    tilco::rect $layer [tilco::iu $x0] [tilco::iu $y0] [tilco::iu $x1] [tilco::iu $y1]
}

proc body_label {net layer x0 y0 x1 y1} {
    tilco::port_label $net $layer [tilco::iu $x0] [tilco::iu $y0] [tilco::iu $x1] [tilco::iu $y1]
}

tilco::new_cell varactor_body

# finger, gate contacts above and below, well contacts on a met1 sheet
sky130::sky130_fd_pr__cap_var_lvt_draw [dict merge [sky130::sky130_fd_pr__cap_var_lvt_defaults] \
    {w 2 l 0.18 nf 1 m 1 guard 0}]
body_label g metal1 -0.1 1.2 0.1 1.35
body_label w metal1 -0.1 -0.1 0.1 0.1

# substrate tap
body_rect psd 3.0 -0.3 3.6 0.3
body_rect psc 3.215 -0.085 3.385 0.085
body_rect locali 3.0 -0.3 3.6 0.3
body_label b locali 3.0 -0.3 3.6 0.3

select top cell
gds write varactor_body.gds
