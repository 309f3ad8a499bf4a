* written by signoff extract signoff/prims.toml tilco_mimarray_small after make -j4 all at ec3ebb8 (build/extracted/tilco_mimarray_small.spice)
.subckt tilco_mimarray_small top_p top_n bot_p0 bot_p1 bot_p2 bot_p3 bot_n0 bot_n1 bot_n2 bot_n3 b
X0 b b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X1 b b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X2 top_n bot_n2 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X3 b b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X4 b b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X5 b b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X6 b b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X7 b b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X8 top_p bot_p1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X9 top_n bot_n1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X10 top_p bot_p0 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X11 top_n bot_n3 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X12 top_n bot_n0 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X13 top_p bot_p2 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X14 b b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X15 b b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X16 b b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X17 b b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X18 top_p bot_p3 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X19 b b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X20 b b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X21 b b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X22 b b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X23 b b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
Cw0 b bot_n0 8.5287e-16
Cw1 b bot_n1 4.3295e-16
Cw2 b bot_n2 5.2483e-16
Cw3 b bot_n3 4.5681e-16
Cw4 b bot_p0 8.5287e-16
Cw5 b bot_p1 4.3295e-16
Cw6 b bot_p2 5.2483e-16
Cw7 b bot_p3 4.5681e-16
Cw8 b top_n 2.54239e-15
Cw9 b top_p 2.54239e-15
Cw10 b untied_substrate 1.13369e-14
Cw11 bot_n0 bot_n1 2.7211e-16
Cw12 bot_n0 bot_n2 1.05047e-15
Cw13 bot_n0 bot_n3 1.6398e-16
Cw14 bot_n0 bot_p0 3.116e-17
Cw15 bot_n0 bot_p3 1.44e-18
Cw16 bot_n0 top_n 1.15721e-15
Cw17 bot_n0 untied_substrate 9.8698e-16
Cw18 bot_n1 bot_n2 3.6883e-16
Cw19 bot_n1 bot_n3 1.09009e-15
Cw20 bot_n1 bot_p1 1.2697e-16
Cw21 bot_n1 bot_p3 3.07e-18
Cw22 bot_n1 top_n 1.20115e-15
Cw23 bot_n1 top_p 3.25e-18
Cw24 bot_n1 untied_substrate 1.0102e-15
Cw25 bot_n2 bot_n3 2.5917e-16
Cw26 bot_n2 bot_p2 3.116e-17
Cw27 bot_n2 bot_p3 1.44e-18
Cw28 bot_n2 top_n 1.25965e-15
Cw29 bot_n2 untied_substrate 1.60009e-15
Cw30 bot_n3 bot_p0 1.44e-18
Cw31 bot_n3 bot_p1 3.07e-18
Cw32 bot_n3 bot_p2 1.44e-18
Cw33 bot_n3 bot_p3 2.5606e-16
Cw34 bot_n3 top_n 1.15191e-15
Cw35 bot_n3 top_p 2.72e-18
Cw36 bot_n3 untied_substrate 9.5115e-16
Cw37 bot_p0 bot_p1 2.7211e-16
Cw38 bot_p0 bot_p2 1.05047e-15
Cw39 bot_p0 bot_p3 1.6398e-16
Cw40 bot_p0 top_p 1.15721e-15
Cw41 bot_p0 untied_substrate 9.8698e-16
Cw42 bot_p1 bot_p2 3.6883e-16
Cw43 bot_p1 bot_p3 1.09009e-15
Cw44 bot_p1 top_n 3.25e-18
Cw45 bot_p1 top_p 1.20115e-15
Cw46 bot_p1 untied_substrate 1.0102e-15
Cw47 bot_p2 bot_p3 2.5917e-16
Cw48 bot_p2 top_p 1.25965e-15
Cw49 bot_p2 untied_substrate 1.60009e-15
Cw50 bot_p3 top_n 2.72e-18
Cw51 bot_p3 top_p 1.15191e-15
Cw52 bot_p3 untied_substrate 9.5115e-16
Cw53 top_n top_p 1.4985e-16
Cw54 top_n untied_substrate 1.17757e-15
Cw55 top_p untied_substrate 1.17757e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends tilco_mimarray_small
