* written by signoff extract signoff/prims.toml tilco_mimarray_small after make -j8 all on 879cf09 with the parameter changes of the commit that adds this file (build/extracted/tilco_mimarray_small.spice)
* tilco_mimarray_small, extracted by Magic
.subckt tilco_mimarray_small top_p top_n bot_p0 bot_p1 bot_p2 bot_p3 bot_n0 bot_n1 bot_n2 bot_n3 b
X0 top_n bot_n2 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X1 b b sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X2 top_n bot_n3 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X3 top_p bot_p3 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X4 top_n bot_n3 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X5 top_n bot_n3 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X6 b b sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X7 b b sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X8 top_p bot_p3 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X9 b b sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X10 top_n bot_n3 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X11 b b sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X12 b b sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X13 b b sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X14 top_p bot_p3 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X15 b b sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X16 top_p bot_p3 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X17 b b sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X18 b b sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X19 b b sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X20 b b sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X21 top_n bot_n3 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X22 b b sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X23 top_n bot_n3 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X24 b b sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X25 b b sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X26 b b sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X27 b b sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X28 b b sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X29 b b sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X30 b b sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X31 top_p bot_p2 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X32 top_n bot_n2 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X33 b b sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X34 top_p top_p sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X35 top_n top_n sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X36 top_p bot_p1 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X37 top_p bot_p2 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X38 top_p bot_p2 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X39 top_n bot_n2 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X40 b b sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X41 b b sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X42 b b sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X43 top_p bot_p1 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X44 top_n bot_n1 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X45 top_n bot_n1 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X46 top_p bot_p0 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X47 top_p bot_p3 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X48 top_n bot_n3 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X49 top_p bot_p3 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X50 top_n bot_n2 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X51 top_p bot_p2 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X52 top_n bot_n3 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X53 b b sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X54 b b sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X55 top_p bot_p3 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X56 top_n bot_n0 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X57 top_p bot_p3 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X58 b b sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X59 b b sky130_fd_pr__cap_mim_m3_1 l=4 w=4
Cw0 b bot_n0 1.36012e-15
Cw1 b bot_n1 8.2484e-16
Cw2 b bot_n2 1.25621e-15
Cw3 b bot_n3 3.75802e-15
Cw4 b bot_p0 1.36012e-15
Cw5 b bot_p1 8.2484e-16
Cw6 b bot_p2 1.25621e-15
Cw7 b bot_p3 3.75802e-15
Cw8 b top_n 4.30362e-15
Cw9 b top_p 4.30362e-15
Cw10 b untied_substrate 3.48605e-14
Cw11 bot_n0 bot_n1 3.37443e-15
Cw12 bot_n0 bot_n2 2.2779e-16
Cw13 bot_n0 bot_n3 8.8768e-16
Cw14 bot_n0 bot_p0 3.116e-17
Cw15 bot_n0 bot_p3 1.38e-18
Cw16 bot_n0 top_n 2.05102e-15
Cw17 bot_n0 untied_substrate 1.99623e-15
Cw18 bot_n1 bot_n2 1.85903e-15
Cw19 bot_n1 bot_n3 4.59601e-15
Cw20 bot_n1 bot_p1 3.116e-17
Cw21 bot_n1 bot_p3 1.38e-18
Cw22 bot_n1 top_n 4.44015e-15
Cw23 bot_n1 untied_substrate 3.15854e-15
Cw24 bot_n2 bot_n3 8.21071e-15
Cw25 bot_n2 bot_p2 5.113e-17
Cw26 bot_n2 bot_p3 1.029e-17
Cw27 bot_n2 top_n 8.08642e-15
Cw28 bot_n2 untied_substrate 6.352e-15
Cw29 bot_n3 bot_p0 1.38e-18
Cw30 bot_n3 bot_p1 1.38e-18
Cw31 bot_n3 bot_p2 1.029e-17
Cw32 bot_n3 bot_p3 3.7424e-16
Cw33 bot_n3 top_n 1.69029e-14
Cw34 bot_n3 untied_substrate 1.52837e-14
Cw35 bot_p0 bot_p1 3.37443e-15
Cw36 bot_p0 bot_p2 2.2779e-16
Cw37 bot_p0 bot_p3 8.8768e-16
Cw38 bot_p0 top_p 2.05102e-15
Cw39 bot_p0 untied_substrate 1.99623e-15
Cw40 bot_p1 bot_p2 1.85903e-15
Cw41 bot_p1 bot_p3 4.59601e-15
Cw42 bot_p1 top_p 4.44015e-15
Cw43 bot_p1 untied_substrate 3.15854e-15
Cw44 bot_p2 bot_p3 8.21071e-15
Cw45 bot_p2 top_p 8.08642e-15
Cw46 bot_p2 untied_substrate 6.352e-15
Cw47 bot_p3 top_p 1.69029e-14
Cw48 bot_p3 untied_substrate 1.52837e-14
Cw49 top_n top_p 3.633e-17
Cw50 top_n untied_substrate 5.88462e-15
Cw51 top_p untied_substrate 5.88462e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends tilco_mimarray_small
