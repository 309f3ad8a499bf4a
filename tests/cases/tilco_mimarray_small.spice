* written by signoff extract signoff/prims.toml tilco_mimarray_small after make -j4 all at 9093ae9 (build/extracted/tilco_mimarray_small.spice)
* tilco_mimarray_small, extracted by Magic
.subckt tilco_mimarray_small top_p top_n bot_p0 bot_p1 bot_p2 bot_p3 bot_n0 bot_n1 bot_n2 bot_n3 b
X0 top_p bot_p1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X1 top_n bot_n1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X2 b b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X3 b b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X4 b b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X5 top_p bot_p2 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X6 top_n bot_n0 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X7 b b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X8 top_p bot_p0 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X9 top_n bot_n3 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X10 b b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X11 b b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X12 b b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X13 b b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X14 top_p bot_p3 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X15 b b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X16 b b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X17 b b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X18 b b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X19 b b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X20 b b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X21 top_n bot_n2 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X22 b b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X23 b b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
Cw0 b bot_n0 8.3935e-16
Cw1 b bot_n1 4.1881e-16
Cw2 b bot_n2 5.0918e-16
Cw3 b bot_n3 4.4095e-16
Cw4 b bot_p0 8.3935e-16
Cw5 b bot_p1 4.1881e-16
Cw6 b bot_p2 5.0918e-16
Cw7 b bot_p3 4.4095e-16
Cw8 b top_n 2.31359e-15
Cw9 b top_p 2.31359e-15
Cw10 b untied_substrate 1.15397e-14
Cw11 bot_n0 bot_n1 2.7211e-16
Cw12 bot_n0 bot_n2 1.06948e-15
Cw13 bot_n0 bot_n3 1.6443e-16
Cw14 bot_n0 bot_p0 3.116e-17
Cw15 bot_n0 bot_p3 1.44e-18
Cw16 bot_n0 top_n 8.8044e-16
Cw17 bot_n0 untied_substrate 1.00987e-15
Cw18 bot_n1 bot_n2 3.7274e-16
Cw19 bot_n1 bot_n3 1.10958e-15
Cw20 bot_n1 bot_p1 1.2883e-16
Cw21 bot_n1 bot_p3 3.07e-18
Cw22 bot_n1 top_n 8.4854e-16
Cw23 bot_n1 untied_substrate 1.0426e-15
Cw24 bot_n2 bot_n3 2.5917e-16
Cw25 bot_n2 bot_p2 3.116e-17
Cw26 bot_n2 bot_p3 1.44e-18
Cw27 bot_n2 top_n 9.2578e-16
Cw28 bot_n2 untied_substrate 1.63625e-15
Cw29 bot_n3 bot_p0 1.44e-18
Cw30 bot_n3 bot_p1 3.07e-18
Cw31 bot_n3 bot_p2 1.44e-18
Cw32 bot_n3 bot_p3 2.587e-16
Cw33 bot_n3 top_n 8.2435e-16
Cw34 bot_n3 top_p 2.04e-18
Cw35 bot_n3 untied_substrate 9.7135e-16
Cw36 bot_p0 bot_p1 2.7211e-16
Cw37 bot_p0 bot_p2 1.06948e-15
Cw38 bot_p0 bot_p3 1.6443e-16
Cw39 bot_p0 top_p 8.8044e-16
Cw40 bot_p0 untied_substrate 1.00987e-15
Cw41 bot_p1 bot_p2 3.7274e-16
Cw42 bot_p1 bot_p3 1.10958e-15
Cw43 bot_p1 top_p 8.4854e-16
Cw44 bot_p1 untied_substrate 1.0426e-15
Cw45 bot_p2 bot_p3 2.5917e-16
Cw46 bot_p2 top_p 9.2578e-16
Cw47 bot_p2 untied_substrate 1.63625e-15
Cw48 bot_p3 top_n 2.04e-18
Cw49 bot_p3 top_p 8.2435e-16
Cw50 bot_p3 untied_substrate 9.7135e-16
Cw51 top_n top_p 6.357e-17
Cw52 top_n untied_substrate 1.52192e-15
Cw53 top_p untied_substrate 1.52192e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends tilco_mimarray_small
