* tilco_biasnet_gate, extracted by Magic
.subckt tilco_biasnet_gate c p n b
X0 net_0_24_11_49 c b sky130_fd_pr__res_high_po_0p69 l=9.49
X1 net_n4_44_11_49 p b sky130_fd_pr__res_high_po_0p69 l=9.49
X2 b b b sky130_fd_pr__res_high_po_0p69 l=9.49
X3 net_n2_1_11_49 net_n3_27_0 b sky130_fd_pr__res_high_po_0p69 l=9.49
X4 net_2_58_11_49 net_1_41_0 b sky130_fd_pr__res_high_po_0p69 l=9.49
X5 b b b sky130_fd_pr__res_high_po_0p69 l=9.49
X6 net_n4_44_11_49 net_n3_27_0 b sky130_fd_pr__res_high_po_0p69 l=9.49
X7 net_n2_1_11_49 c b sky130_fd_pr__res_high_po_0p69 l=9.49
X8 net_2_58_11_49 n b sky130_fd_pr__res_high_po_0p69 l=9.49
X9 net_0_24_11_49 net_1_41_0 b sky130_fd_pr__res_high_po_0p69 l=9.49
Cw0 b c 5.5995e-16
Cw1 b n 5.4671e-16
Cw2 b net_0_24_11_49 5.5973e-16
Cw3 b net_1_41_0 5.5975e-16
Cw4 b net_2_58_11_49 8.561e-16
Cw5 b net_n2_1_11_49 5.5973e-16
Cw6 b net_n3_27_0 5.5975e-16
Cw7 b net_n4_44_11_49 8.561e-16
Cw8 b p 5.4671e-16
Cw9 c net_1_41_0 2.9626e-16
Cw10 c net_n3_27_0 2.9626e-16
Cw11 n net_1_41_0 2.9626e-16
Cw12 net_0_24_11_49 net_2_58_11_49 2.9626e-16
Cw13 net_0_24_11_49 net_n2_1_11_49 2.9626e-16
Cw14 net_n2_1_11_49 net_n4_44_11_49 2.9626e-16
Cw15 net_n3_27_0 p 2.9626e-16
.ends tilco_biasnet_gate
