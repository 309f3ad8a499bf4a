# Magic script of the smallest marked metal line, drawn by
# tests/test_crash.tcl and written to marked_line.gds in the current folder:
# a met4 line 1 um wide and 3 um long, the middle 1 um under the rm4 marker,
# with port a on the bottom pad and port b on the top one, as the route draws
# each of its lines. Magic extracts it as one res_generic_m4, whose device
# line the resistance step misreads.
package require tilco

proc line_rect {layer x0 y0 x1 y1} {
    tilco::rect $layer [tilco::iu $x0] [tilco::iu $y0] [tilco::iu $x1] [tilco::iu $y1]
}

tilco::new_cell marked_line
line_rect metal4 0 0 1 3
line_rect rm4 0 1 1 2
tilco::port_label a metal4 0 0 [tilco::iu 1] [tilco::iu 1]
tilco::port_label b metal4 0 [tilco::iu 2] [tilco::iu 1] [tilco::iu 3]

select top cell
gds write marked_line.gds
