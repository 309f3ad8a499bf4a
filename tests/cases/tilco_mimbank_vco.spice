* written by signoff extract signoff/prims.toml tilco_mimbank_vco after make -j4 all at 9991bbb (build/extracted/tilco_mimbank_vco.spice)
.subckt tilco_mimbank_vco top_p top_n c0 c1 c2 c3 vl b
X0 net_n18_565_n21_72 vl b sky130_fd_pr__res_high_po_0p35 l=24.12
X1 top_n x1_d_n2 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X2 b c1 x1_d_n1 b sky130_fd_pr__nfet_01v8 ad=1.885 pd=13.58 as=0.9425 ps=6.79 w=6.5 l=0.15
X3 net_2_185_n21_72 net_3_015_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X4 b c1 x1_d_p1 b sky130_fd_pr__nfet_01v8 ad=1.885 pd=13.58 as=0.9425 ps=6.79 w=6.5 l=0.15
X5 b c0 x1_d_p0 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X6 net_27_605_n21_72 net_26_775_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X7 net_7_165_n21_72 vl b sky130_fd_pr__res_high_po_0p35 l=24.12
X8 net_38_835_n21_72 x1_d_n3 b sky130_fd_pr__res_high_po_0p35 l=24.12
X9 b c2 x1_d_n2 b sky130_fd_pr__nfet_01v8 ad=1.885 pd=13.58 as=0.9425 ps=6.79 w=6.5 l=0.15
X10 top_n x1_d_n3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X11 x1_d_p2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X12 b c2 x1_d_p2 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X13 top_n x1_d_n3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X14 x1_d_p1 c1 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X15 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X16 net_40_495_n21_72 vl b sky130_fd_pr__res_high_po_0p35 l=24.12
X17 b c2 x1_d_n2 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X18 x1_d_n2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X19 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X20 x1_d_n1 c1 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X21 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X22 top_n x1_d_n1 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X23 x1_d_p2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=1.885 ps=13.58 w=6.5 l=0.15
X24 b c2 x1_d_p2 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X25 net_n15_245_n21_72 x1_d_p1 b sky130_fd_pr__res_high_po_0p35 l=24.12
X26 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X27 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X28 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X29 net_n8_345_n21_72 vl b sky130_fd_pr__res_high_po_0p35 l=24.12
X30 top_p x1_d_p3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X31 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X32 net_14_065_n21_72 x1_d_n1 b sky130_fd_pr__res_high_po_0p35 l=24.12
X33 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X34 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X35 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=1.885 pd=13.58 as=0.9425 ps=6.79 w=6.5 l=0.15
X36 b c2 x1_d_n2 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X37 net_n40_015_n21_72 x1_d_p3 b sky130_fd_pr__res_high_po_0p35 l=24.12
X38 net_n38_355_n21_72 x1_d_p3 b sky130_fd_pr__res_high_po_0p35 l=24.12
X39 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X40 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X41 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=1.885 ps=13.58 w=6.5 l=0.15
X42 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X43 net_17_385_n21_72 net_16_555_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X44 net_n41_675_n21_72 vl b sky130_fd_pr__res_high_po_0p35 l=24.12
X45 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X46 top_p x1_d_p2 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X47 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X48 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X49 top_p x1_d_p1 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X50 b c2 x1_d_p2 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X51 top_p x1_d_p3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X52 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=1.885 ps=13.58 w=6.5 l=0.15
X53 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X54 net_n3_365_n21_72 b b sky130_fd_pr__res_high_po_0p35 l=24.12
X55 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X56 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X57 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X58 net_n15_245_n21_72 net_n14_415_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X59 top_p x1_d_p2 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X60 top_p x1_d_p3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X61 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X62 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X63 x1_d_n2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X64 net_35_515_n21_72 b b sky130_fd_pr__res_high_po_0p35 l=24.12
X65 net_n18_565_n21_72 net_n17_735_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X66 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X67 net_n16_905_n21_72 net_n17_735_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X68 net_24_285_n21_72 net_23_455_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X69 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X70 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X71 net_22_625_n21_72 net_23_455_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X72 net_2_185_n21_72 b b sky130_fd_pr__res_high_po_0p35 l=24.12
X73 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X74 x1_d_p0 c0 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X75 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X76 net_25_945_n21_72 net_26_775_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X77 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X78 x1_d_n2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X79 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X80 x1_d_p2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X81 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X82 x1_d_p1 c1 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=1.885 ps=13.58 w=6.5 l=0.15
X83 b c1 x1_d_p1 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X84 net_n5_025_n21_72 x1_d_p0 b sky130_fd_pr__res_high_po_0p35 l=24.12
X85 x1_d_n2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X86 net_40_495_n21_72 net_39_665_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X87 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X88 b c1 x1_d_n1 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X89 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X90 net_n25_465_n21_72 net_n24_635_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X91 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X92 b c2 x1_d_p2 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X93 x1_d_p2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X94 net_n23_805_n21_72 net_n24_635_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X95 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X96 top_n x1_d_n3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X97 top_n x1_d_n0 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X98 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X99 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X100 net_7_165_n21_72 net_6_335_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X101 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X102 x1_d_n2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X103 net_n27_125_n21_72 net_n27_955_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X104 net_37_175_n21_72 x1_d_n3 b sky130_fd_pr__res_high_po_0p35 l=24.12
X105 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X106 b c0 x1_d_n0 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X107 top_n top_n sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X108 top_n x1_d_n3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X109 net_3_845_n21_72 x1_d_n0 b sky130_fd_pr__res_high_po_0p35 l=24.12
X110 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X111 net_n41_675_n21_72 net_n40_845_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X112 b c1 x1_d_p1 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X113 x1_d_p1 c1 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X114 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X115 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X116 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X117 top_p x1_d_p2 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X118 x1_d_n1 c1 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X119 net_n8_345_n21_72 net_n7_515_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X120 net_14_065_n21_72 net_13_235_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X121 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=1.885 pd=13.58 as=0.9425 ps=6.79 w=6.5 l=0.15
X122 top_p x1_d_p3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X123 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X124 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X125 net_15_725_n21_72 net_16_555_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X126 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X127 top_p x1_d_p2 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X128 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X129 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X130 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X131 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X132 net_25_945_n21_72 x1_d_n2 b sky130_fd_pr__res_high_po_0p35 l=24.12
X133 x1_d_p2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X134 b c2 x1_d_p2 b sky130_fd_pr__nfet_01v8 ad=1.885 pd=13.58 as=0.9425 ps=6.79 w=6.5 l=0.15
X135 b c0 x1_d_p0 b sky130_fd_pr__nfet_01v8 ad=1.885 pd=13.58 as=0.9425 ps=6.79 w=6.5 l=0.15
X136 top_p x1_d_p3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X137 top_p x1_d_p3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X138 x1_d_p1 c1 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X139 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X140 b c2 x1_d_n2 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X141 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X142 x1_d_n1 c1 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X143 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X144 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X145 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X146 net_n5_025_n21_72 net_n4_195_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X147 top_p x1_d_p1 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X148 x1_d_p2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X149 b c2 x1_d_p2 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X150 b c2 x1_d_p2 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X151 net_n3_365_n21_72 net_n4_195_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X152 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X153 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X154 net_n23_805_n21_72 b b sky130_fd_pr__res_high_po_0p35 l=24.12
X155 x1_d_n2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X156 top_n x1_d_n3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X157 net_5_505_n21_72 net_6_335_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X158 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X159 b c2 x1_d_n2 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X160 b c2 x1_d_n2 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X161 net_n27_125_n21_72 x1_d_p2 b sky130_fd_pr__res_high_po_0p35 l=24.12
X162 net_37_175_n21_72 net_36_345_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X163 net_n25_465_n21_72 x1_d_p2 b sky130_fd_pr__res_high_po_0p35 l=24.12
X164 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X165 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X166 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X167 top_n x1_d_n2 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X168 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X169 net_3_845_n21_72 net_3_015_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X170 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X171 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X172 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X173 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X174 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X175 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X176 top_n x1_d_n3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X177 top_n x1_d_n1 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X178 net_27_605_n21_72 vl b sky130_fd_pr__res_high_po_0p35 l=24.12
X179 x1_d_p0 c0 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=1.885 ps=13.58 w=6.5 l=0.15
X180 b c1 x1_d_n1 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X181 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X182 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X183 b c0 x1_d_n0 b sky130_fd_pr__nfet_01v8 ad=1.885 pd=13.58 as=0.9425 ps=6.79 w=6.5 l=0.15
X184 net_n6_685_n21_72 net_n7_515_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X185 net_n6_685_n21_72 x1_d_p0 b sky130_fd_pr__res_high_po_0p35 l=24.12
X186 net_12_405_n21_72 net_13_235_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X187 net_n38_355_n21_72 net_n37_525_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X188 top_n x1_d_n2 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X189 top_n x1_d_n3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X190 net_12_405_n21_72 b b sky130_fd_pr__res_high_po_0p35 l=24.12
X191 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X192 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X193 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X194 net_15_725_n21_72 x1_d_n1 b sky130_fd_pr__res_high_po_0p35 l=24.12
X195 net_n40_015_n21_72 net_n40_845_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X196 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X197 net_n28_785_n21_72 vl b sky130_fd_pr__res_high_po_0p35 l=24.12
X198 net_38_835_n21_72 net_39_665_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X199 net_n28_785_n21_72 net_n27_955_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X200 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X201 b c2 x1_d_p2 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X202 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X203 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X204 b c1 x1_d_p1 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X205 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X206 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X207 net_n13_585_n21_72 net_n14_415_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X208 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X209 x1_d_n2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=1.885 ps=13.58 w=6.5 l=0.15
X210 b c2 x1_d_n2 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X211 net_n13_585_n21_72 b b sky130_fd_pr__res_high_po_0p35 l=24.12
X212 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X213 b c1 x1_d_n1 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X214 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X215 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X216 net_n16_905_n21_72 x1_d_p1 b sky130_fd_pr__res_high_po_0p35 l=24.12
X217 x1_d_p2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X218 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X219 net_22_625_n21_72 b b sky130_fd_pr__res_high_po_0p35 l=24.12
X220 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X221 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X222 b c2 x1_d_n2 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X223 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X224 top_p x1_d_p3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X225 top_p x1_d_p0 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X226 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X227 x1_d_n2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X228 net_24_285_n21_72 x1_d_n2 b sky130_fd_pr__res_high_po_0p35 l=24.12
X229 net_35_515_n21_72 net_36_345_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X230 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X231 net_17_385_n21_72 vl b sky130_fd_pr__res_high_po_0p35 l=24.12
X232 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X233 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X234 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X235 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X236 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X237 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X238 top_p x1_d_p3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X239 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X240 top_p top_p sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X241 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X242 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X243 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X244 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X245 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X246 top_n x1_d_n2 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X247 x1_d_p2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X248 x1_d_n1 c1 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=1.885 ps=13.58 w=6.5 l=0.15
X249 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X250 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X251 x1_d_n0 c0 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X252 net_5_505_n21_72 x1_d_n0 b sky130_fd_pr__res_high_po_0p35 l=24.12
X253 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X254 top_n x1_d_n3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X255 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X256 x1_d_n0 c0 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=1.885 ps=13.58 w=6.5 l=0.15
X257 net_n36_695_n21_72 net_n37_525_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X258 net_n36_695_n21_72 b b sky130_fd_pr__res_high_po_0p35 l=24.12
X259 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
Cw0 b c0 2.30061e-15
Cw1 b c1 4.66984e-15
Cw2 b c2 8.31876e-15
Cw3 b c3 1.84853e-14
Cw4 b net_12_405_n21_72 7.0579e-16
Cw5 b net_13_235_n47_84 6.9583e-16
Cw6 b net_14_065_n21_72 4.08e-16
Cw7 b net_15_725_n21_72 4.0706e-16
Cw8 b net_16_555_n47_84 3.9846e-16
Cw9 b net_17_385_n21_72 7.0579e-16
Cw10 b net_22_625_n21_72 7.046e-16
Cw11 b net_23_455_n47_84 6.9583e-16
Cw12 b net_24_285_n21_72 4.0827e-16
Cw13 b net_25_945_n21_72 4.0728e-16
Cw14 b net_26_775_n47_84 3.9849e-16
Cw15 b net_27_605_n21_72 7.0401e-16
Cw16 b net_2_185_n21_72 7.0579e-16
Cw17 b net_35_515_n21_72 7.0421e-16
Cw18 b net_36_345_n47_84 6.9583e-16
Cw19 b net_37_175_n21_72 4.0787e-16
Cw20 b net_38_835_n21_72 4.0866e-16
Cw21 b net_39_665_n47_84 3.9846e-16
Cw22 b net_3_015_n47_84 6.9583e-16
Cw23 b net_3_845_n21_72 4.0774e-16
Cw24 b net_40_495_n21_72 7.0408e-16
Cw25 b net_5_505_n21_72 4.0912e-16
Cw26 b net_6_335_n47_84 3.9846e-16
Cw27 b net_7_165_n21_72 7.0579e-16
Cw28 b net_n13_585_n21_72 7.0579e-16
Cw29 b net_n14_415_n47_84 6.9583e-16
Cw30 b net_n15_245_n21_72 4.084e-16
Cw31 b net_n16_905_n21_72 4.0739e-16
Cw32 b net_n17_735_n47_84 3.9846e-16
Cw33 b net_n18_565_n21_72 7.0579e-16
Cw34 b net_n23_805_n21_72 7.0441e-16
Cw35 b net_n24_635_n47_84 6.9583e-16
Cw36 b net_n25_465_n21_72 4.0814e-16
Cw37 b net_n27_125_n21_72 4.0735e-16
Cw38 b net_n27_955_n47_84 3.9849e-16
Cw39 b net_n28_785_n21_72 7.0401e-16
Cw40 b net_n36_695_n21_72 7.0421e-16
Cw41 b net_n37_525_n47_84 6.9583e-16
Cw42 b net_n38_355_n21_72 4.0853e-16
Cw43 b net_n3_365_n21_72 7.0579e-16
Cw44 b net_n40_015_n21_72 4.0774e-16
Cw45 b net_n40_845_n47_84 3.9846e-16
Cw46 b net_n41_675_n21_72 7.0408e-16
Cw47 b net_n4_195_n47_84 6.9583e-16
Cw48 b net_n5_025_n21_72 4.0912e-16
Cw49 b net_n6_685_n21_72 4.0787e-16
Cw50 b net_n7_515_n47_84 3.9846e-16
Cw51 b net_n8_345_n21_72 7.0579e-16
Cw52 b top_n 1.67508e-14
Cw53 b top_p 1.67508e-14
Cw54 b vl 1.79023e-14
Cw55 b x1_d_n0 1.39269e-14
Cw56 b x1_d_n1 2.06231e-14
Cw57 b x1_d_n2 3.74911e-14
Cw58 b x1_d_n3 7.44446e-14
Cw59 b x1_d_p0 1.39269e-14
Cw60 b x1_d_p1 2.06231e-14
Cw61 b x1_d_p2 3.74911e-14
Cw62 b x1_d_p3 7.44446e-14
Cw63 c0 c1 1.08576e-15
Cw64 c0 c2 6.75e-18
Cw65 c0 c3 3.95e-18
Cw66 c0 x1_d_n0 5.4627e-16
Cw67 c0 x1_d_n2 1.04e-18
Cw68 c0 x1_d_n3 1.483e-17
Cw69 c0 x1_d_p0 5.4627e-16
Cw70 c0 x1_d_p2 1.04e-18
Cw71 c0 x1_d_p3 1.483e-17
Cw72 c1 c2 3.09584e-15
Cw73 c1 c3 9.37e-18
Cw74 c1 x1_d_n0 1.067e-16
Cw75 c1 x1_d_n1 1.06564e-15
Cw76 c1 x1_d_n2 3.87e-18
Cw77 c1 x1_d_n3 4.871e-17
Cw78 c1 x1_d_p0 1.067e-16
Cw79 c1 x1_d_p1 1.06564e-15
Cw80 c1 x1_d_p2 3.87e-18
Cw81 c1 x1_d_p3 4.871e-17
Cw82 c2 c3 5.11253e-15
Cw83 c2 x1_d_n0 8.673e-17
Cw84 c2 x1_d_n1 1.1784e-16
Cw85 c2 x1_d_n2 2.06326e-15
Cw86 c2 x1_d_n3 1.1216e-16
Cw87 c2 x1_d_p0 8.673e-17
Cw88 c2 x1_d_p1 1.1784e-16
Cw89 c2 x1_d_p2 2.06326e-15
Cw90 c2 x1_d_p3 1.1216e-16
Cw91 c3 x1_d_n0 1.1161e-16
Cw92 c3 x1_d_n1 1.2146e-16
Cw93 c3 x1_d_n2 2.1135e-16
Cw94 c3 x1_d_n3 4.50185e-15
Cw95 c3 x1_d_p0 1.1161e-16
Cw96 c3 x1_d_p1 1.2146e-16
Cw97 c3 x1_d_p2 2.1135e-16
Cw98 c3 x1_d_p3 4.50185e-15
Cw99 net_12_405_n21_72 net_14_065_n21_72 2.9626e-16
Cw100 net_12_405_n21_72 x1_d_n1 8.81e-18
Cw101 net_13_235_n47_84 vl 2.059e-17
Cw102 net_13_235_n47_84 x1_d_n1 3.1698e-16
Cw103 net_14_065_n21_72 net_15_725_n21_72 2.9626e-16
Cw104 net_14_065_n21_72 x1_d_n1 1.5953e-16
Cw105 net_15_725_n21_72 net_17_385_n21_72 2.9626e-16
Cw106 net_15_725_n21_72 x1_d_n1 3.1635e-16
Cw107 net_16_555_n47_84 vl 3.2675e-16
Cw108 net_16_555_n47_84 x1_d_n1 3.4477e-16
Cw109 net_17_385_n21_72 x1_d_n1 1.334e-17
Cw110 net_22_625_n21_72 net_24_285_n21_72 2.9626e-16
Cw111 net_22_625_n21_72 x1_d_n2 1.304e-17
Cw112 net_23_455_n47_84 vl 2.059e-17
Cw113 net_23_455_n47_84 x1_d_n2 3.1698e-16
Cw114 net_24_285_n21_72 net_25_945_n21_72 2.9626e-16
Cw115 net_24_285_n21_72 x1_d_n2 1.5953e-16
Cw116 net_25_945_n21_72 net_27_605_n21_72 2.9626e-16
Cw117 net_25_945_n21_72 x1_d_n2 5.8307e-16
Cw118 net_26_775_n47_84 vl 3.1454e-16
Cw119 net_26_775_n47_84 x1_d_n2 7.9374e-16
Cw120 net_27_605_n21_72 x1_d_n2 3.5612e-16
Cw121 net_2_185_n21_72 net_3_845_n21_72 2.9626e-16
Cw122 net_2_185_n21_72 x1_d_n0 8.81e-18
Cw123 net_35_515_n21_72 net_37_175_n21_72 2.9626e-16
Cw124 net_35_515_n21_72 x1_d_n3 1.304e-17
Cw125 net_36_345_n47_84 vl 2.059e-17
Cw126 net_36_345_n47_84 x1_d_n3 3.1698e-16
Cw127 net_37_175_n21_72 net_38_835_n21_72 2.9626e-16
Cw128 net_37_175_n21_72 x1_d_n3 1.5953e-16
Cw129 net_38_835_n21_72 net_40_495_n21_72 2.9626e-16
Cw130 net_38_835_n21_72 x1_d_n3 3.1635e-16
Cw131 net_39_665_n47_84 vl 3.2675e-16
Cw132 net_39_665_n47_84 x1_d_n3 3.4477e-16
Cw133 net_3_015_n47_84 vl 2.059e-17
Cw134 net_3_015_n47_84 x1_d_n0 3.1698e-16
Cw135 net_3_845_n21_72 net_5_505_n21_72 2.9626e-16
Cw136 net_3_845_n21_72 x1_d_n0 1.5656e-16
Cw137 net_40_495_n21_72 x1_d_n3 1.757e-17
Cw138 net_5_505_n21_72 net_7_165_n21_72 2.9626e-16
Cw139 net_5_505_n21_72 x1_d_n0 3.136e-16
Cw140 net_6_335_n47_84 vl 3.2675e-16
Cw141 net_6_335_n47_84 x1_d_n0 3.4477e-16
Cw142 net_7_165_n21_72 x1_d_n0 1.334e-17
Cw143 net_n13_585_n21_72 net_n15_245_n21_72 2.9626e-16
Cw144 net_n13_585_n21_72 x1_d_p1 8.81e-18
Cw145 net_n14_415_n47_84 vl 2.059e-17
Cw146 net_n14_415_n47_84 x1_d_p1 3.1698e-16
Cw147 net_n15_245_n21_72 net_n16_905_n21_72 2.9626e-16
Cw148 net_n15_245_n21_72 x1_d_p1 1.5953e-16
Cw149 net_n16_905_n21_72 net_n18_565_n21_72 2.9626e-16
Cw150 net_n16_905_n21_72 x1_d_p1 3.1635e-16
Cw151 net_n17_735_n47_84 vl 3.2675e-16
Cw152 net_n17_735_n47_84 x1_d_p1 3.4477e-16
Cw153 net_n18_565_n21_72 x1_d_p1 1.334e-17
Cw154 net_n23_805_n21_72 net_n25_465_n21_72 2.9626e-16
Cw155 net_n23_805_n21_72 x1_d_p2 1.304e-17
Cw156 net_n24_635_n47_84 vl 2.059e-17
Cw157 net_n24_635_n47_84 x1_d_p2 3.1698e-16
Cw158 net_n25_465_n21_72 net_n27_125_n21_72 2.9626e-16
Cw159 net_n25_465_n21_72 x1_d_p2 1.5953e-16
Cw160 net_n27_125_n21_72 net_n28_785_n21_72 2.9626e-16
Cw161 net_n27_125_n21_72 x1_d_p2 5.8307e-16
Cw162 net_n27_955_n47_84 vl 3.1454e-16
Cw163 net_n27_955_n47_84 x1_d_p2 7.9374e-16
Cw164 net_n28_785_n21_72 x1_d_p2 3.5612e-16
Cw165 net_n36_695_n21_72 net_n38_355_n21_72 2.9626e-16
Cw166 net_n36_695_n21_72 x1_d_p3 1.304e-17
Cw167 net_n37_525_n47_84 vl 2.059e-17
Cw168 net_n37_525_n47_84 x1_d_p3 3.1698e-16
Cw169 net_n38_355_n21_72 net_n40_015_n21_72 2.9626e-16
Cw170 net_n38_355_n21_72 x1_d_p3 1.5953e-16
Cw171 net_n3_365_n21_72 net_n5_025_n21_72 2.9626e-16
Cw172 net_n3_365_n21_72 x1_d_p0 8.81e-18
Cw173 net_n40_015_n21_72 net_n41_675_n21_72 2.9626e-16
Cw174 net_n40_015_n21_72 x1_d_p3 3.1635e-16
Cw175 net_n40_845_n47_84 vl 3.2675e-16
Cw176 net_n40_845_n47_84 x1_d_p3 3.4477e-16
Cw177 net_n41_675_n21_72 x1_d_p3 1.757e-17
Cw178 net_n4_195_n47_84 vl 2.059e-17
Cw179 net_n4_195_n47_84 x1_d_p0 3.1698e-16
Cw180 net_n5_025_n21_72 net_n6_685_n21_72 2.9626e-16
Cw181 net_n5_025_n21_72 x1_d_p0 1.5656e-16
Cw182 net_n6_685_n21_72 net_n8_345_n21_72 2.9626e-16
Cw183 net_n6_685_n21_72 x1_d_p0 3.136e-16
Cw184 net_n7_515_n47_84 vl 3.2675e-16
Cw185 net_n7_515_n47_84 x1_d_p0 3.4477e-16
Cw186 net_n8_345_n21_72 x1_d_p0 1.334e-17
Cw187 top_n top_p 6.357e-17
Cw188 top_n x1_d_n0 4.04493e-15
Cw189 top_n x1_d_n1 8.5308e-15
Cw190 top_n x1_d_n2 1.5943e-14
Cw191 top_n x1_d_n3 3.37659e-14
Cw192 top_n x1_d_p3 1.9e-18
Cw193 top_p x1_d_n3 1.9e-18
Cw194 top_p x1_d_p0 4.04493e-15
Cw195 top_p x1_d_p1 8.5308e-15
Cw196 top_p x1_d_p2 1.5943e-14
Cw197 top_p x1_d_p3 3.37659e-14
Cw198 vl x1_d_n0 4.675e-17
Cw199 vl x1_d_n1 4.703e-17
Cw200 vl x1_d_n2 1.6552e-16
Cw201 vl x1_d_n3 4.675e-17
Cw202 vl x1_d_p0 4.675e-17
Cw203 vl x1_d_p1 4.703e-17
Cw204 vl x1_d_p2 1.6552e-16
Cw205 vl x1_d_p3 4.675e-17
Cw206 x1_d_n0 x1_d_n1 4.28239e-15
Cw207 x1_d_n0 x1_d_n2 4.6878e-16
Cw208 x1_d_n0 x1_d_n3 1.23327e-15
Cw209 x1_d_n0 x1_d_p0 3.116e-17
Cw210 x1_d_n0 x1_d_p3 1.38e-18
Cw211 x1_d_n1 x1_d_n2 2.40408e-15
Cw212 x1_d_n1 x1_d_n3 5.89591e-15
Cw213 x1_d_n1 x1_d_p1 3.116e-17
Cw214 x1_d_n1 x1_d_p3 1.38e-18
Cw215 x1_d_n2 x1_d_n3 1.05754e-14
Cw216 x1_d_n2 x1_d_p2 5.484e-17
Cw217 x1_d_n2 x1_d_p3 1.456e-17
Cw218 x1_d_n3 x1_d_p0 1.38e-18
Cw219 x1_d_n3 x1_d_p1 1.38e-18
Cw220 x1_d_n3 x1_d_p2 1.456e-17
Cw221 x1_d_n3 x1_d_p3 4.6243e-16
Cw222 x1_d_p0 x1_d_p1 4.28239e-15
Cw223 x1_d_p0 x1_d_p2 4.6878e-16
Cw224 x1_d_p0 x1_d_p3 1.23327e-15
Cw225 x1_d_p1 x1_d_p2 2.40408e-15
Cw226 x1_d_p1 x1_d_p3 5.89591e-15
Cw227 x1_d_p2 x1_d_p3 1.05754e-14
.ends tilco_mimbank_vco
