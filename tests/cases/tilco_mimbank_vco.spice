* written by signoff extract signoff/prims.toml tilco_mimbank_vco after make -j8 all on 879cf09 with the parameter changes of the commit that adds this file (build/extracted/tilco_mimbank_vco.spice)
* tilco_mimbank_vco, extracted by Magic
.subckt tilco_mimbank_vco top_p top_n c0 c1 c2 c3 vl b
X0 net_n18_565_n21_72 vl b sky130_fd_pr__res_high_po_0p35 l=24.12
X1 top_n x1_d_n2 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X2 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X3 net_2_185_n21_72 net_3_015_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X4 net_27_605_n21_72 net_26_775_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X5 net_7_165_n21_72 vl b sky130_fd_pr__res_high_po_0p35 l=24.12
X6 net_38_835_n21_72 x1_d_n3 b sky130_fd_pr__res_high_po_0p35 l=24.12
X7 b c2 x1_d_n2 b sky130_fd_pr__nfet_01v8 ad=1.885 pd=13.58 as=0.9425 ps=6.79 w=6.5 l=0.15
X8 top_n x1_d_n3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X9 x1_d_p2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X10 b c2 x1_d_p2 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X11 top_n x1_d_n3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X12 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X13 net_40_495_n21_72 vl b sky130_fd_pr__res_high_po_0p35 l=24.12
X14 b c2 x1_d_n2 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X15 x1_d_n2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X16 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X17 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X18 x1_d_p1 c1 b b sky130_fd_pr__nfet_01v8 ad=1.885 pd=13.58 as=0.9425 ps=6.79 w=6.5 l=0.15
X19 top_n x1_d_n1 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X20 x1_d_p2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=1.885 ps=13.58 w=6.5 l=0.15
X21 b c2 x1_d_p2 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X22 net_n15_245_n21_72 x1_d_p1 b sky130_fd_pr__res_high_po_0p35 l=24.12
X23 b c0 x1_d_p0 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X24 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X25 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X26 b c1 x1_d_n1 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=1.885 ps=13.58 w=6.5 l=0.15
X27 x1_d_n1 c1 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X28 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X29 net_n8_345_n21_72 vl b sky130_fd_pr__res_high_po_0p35 l=24.12
X30 top_p x1_d_p3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X31 net_14_065_n21_72 x1_d_n1 b sky130_fd_pr__res_high_po_0p35 l=24.12
X32 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X33 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X34 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=1.885 pd=13.58 as=0.9425 ps=6.79 w=6.5 l=0.15
X35 b c2 x1_d_n2 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X36 net_n40_015_n21_72 x1_d_p3 b sky130_fd_pr__res_high_po_0p35 l=24.12
X37 b c0 x1_d_n0 b sky130_fd_pr__nfet_01v8 ad=1.885 pd=13.58 as=0.9425 ps=6.79 w=6.5 l=0.15
X38 net_n38_355_n21_72 x1_d_p3 b sky130_fd_pr__res_high_po_0p35 l=24.12
X39 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X40 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X41 b c1 x1_d_p1 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X42 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=1.885 ps=13.58 w=6.5 l=0.15
X43 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X44 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X45 net_17_385_n21_72 net_16_555_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X46 net_n41_675_n21_72 vl b sky130_fd_pr__res_high_po_0p35 l=24.12
X47 b c1 x1_d_n1 b sky130_fd_pr__nfet_01v8 ad=1.885 pd=13.58 as=0.9425 ps=6.79 w=6.5 l=0.15
X48 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X49 top_p x1_d_p2 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X50 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X51 top_p x1_d_p1 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X52 b c2 x1_d_p2 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X53 top_p x1_d_p3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X54 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=1.885 ps=13.58 w=6.5 l=0.15
X55 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X56 net_n3_365_n21_72 b b sky130_fd_pr__res_high_po_0p35 l=24.12
X57 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X58 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X59 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X60 net_n15_245_n21_72 net_n14_415_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X61 top_p x1_d_p2 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X62 top_p x1_d_p3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X63 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X64 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X65 b c1 x1_d_p1 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X66 x1_d_n2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X67 net_35_515_n21_72 b b sky130_fd_pr__res_high_po_0p35 l=24.12
X68 net_n18_565_n21_72 net_n17_735_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X69 net_n16_905_n21_72 net_n17_735_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X70 net_24_285_n21_72 net_23_455_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X71 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X72 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X73 net_22_625_n21_72 net_23_455_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X74 net_2_185_n21_72 b b sky130_fd_pr__res_high_po_0p35 l=24.12
X75 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X76 x1_d_n1 c1 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X77 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X78 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X79 net_25_945_n21_72 net_26_775_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X80 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X81 x1_d_n2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X82 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X83 x1_d_p2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X84 net_n5_025_n21_72 x1_d_p0 b sky130_fd_pr__res_high_po_0p35 l=24.12
X85 x1_d_n2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X86 net_40_495_n21_72 net_39_665_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X87 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X88 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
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
X105 x1_d_p0 c0 b b sky130_fd_pr__nfet_01v8 ad=1.885 pd=13.58 as=0.9425 ps=6.79 w=6.5 l=0.15
X106 x1_d_n0 c0 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X107 x1_d_p1 c1 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X108 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X109 top_n top_n sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X110 top_n x1_d_n3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X111 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X112 net_3_845_n21_72 x1_d_n0 b sky130_fd_pr__res_high_po_0p35 l=24.12
X113 x1_d_n1 c1 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X114 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X115 net_n41_675_n21_72 net_n40_845_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X116 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X117 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X118 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X119 top_p x1_d_p2 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X120 net_n8_345_n21_72 net_n7_515_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X121 net_14_065_n21_72 net_13_235_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X122 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=1.885 pd=13.58 as=0.9425 ps=6.79 w=6.5 l=0.15
X123 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X124 top_p x1_d_p3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X125 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X126 net_15_725_n21_72 net_16_555_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X127 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X128 top_p x1_d_p2 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X129 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X130 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X131 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X132 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X133 net_25_945_n21_72 x1_d_n2 b sky130_fd_pr__res_high_po_0p35 l=24.12
X134 x1_d_p2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X135 b c2 x1_d_p2 b sky130_fd_pr__nfet_01v8 ad=1.885 pd=13.58 as=0.9425 ps=6.79 w=6.5 l=0.15
X136 top_p x1_d_p3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X137 top_p x1_d_p3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X138 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X139 b c0 x1_d_n0 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=1.885 ps=13.58 w=6.5 l=0.15
X140 b c2 x1_d_n2 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X141 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X142 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X143 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X144 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X145 x1_d_p1 c1 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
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
X163 b c1 x1_d_p1 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X164 net_n25_465_n21_72 x1_d_p2 b sky130_fd_pr__res_high_po_0p35 l=24.12
X165 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X166 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X167 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X168 top_n x1_d_n2 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X169 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X170 x1_d_n1 c1 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X171 b c1 x1_d_n1 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X172 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X173 net_3_845_n21_72 net_3_015_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X174 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X175 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X176 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X177 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X178 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X179 top_n x1_d_n3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X180 top_n x1_d_n1 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X181 net_27_605_n21_72 vl b sky130_fd_pr__res_high_po_0p35 l=24.12
X182 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X183 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X184 net_n6_685_n21_72 net_n7_515_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X185 net_n6_685_n21_72 x1_d_p0 b sky130_fd_pr__res_high_po_0p35 l=24.12
X186 net_12_405_n21_72 net_13_235_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X187 net_n38_355_n21_72 net_n37_525_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X188 top_n x1_d_n2 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X189 top_n x1_d_n3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X190 net_12_405_n21_72 b b sky130_fd_pr__res_high_po_0p35 l=24.12
X191 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X192 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X193 net_15_725_n21_72 x1_d_n1 b sky130_fd_pr__res_high_po_0p35 l=24.12
X194 net_n40_015_n21_72 net_n40_845_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X195 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X196 net_n28_785_n21_72 vl b sky130_fd_pr__res_high_po_0p35 l=24.12
X197 net_38_835_n21_72 net_39_665_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X198 net_n28_785_n21_72 net_n27_955_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X199 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X200 b c2 x1_d_p2 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X201 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X202 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X203 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X204 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X205 net_n13_585_n21_72 net_n14_415_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X206 x1_d_n2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=1.885 ps=13.58 w=6.5 l=0.15
X207 b c2 x1_d_n2 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X208 net_n13_585_n21_72 b b sky130_fd_pr__res_high_po_0p35 l=24.12
X209 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X210 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X211 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X212 b c1 x1_d_p1 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X213 net_n16_905_n21_72 x1_d_p1 b sky130_fd_pr__res_high_po_0p35 l=24.12
X214 x1_d_p2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X215 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X216 net_22_625_n21_72 b b sky130_fd_pr__res_high_po_0p35 l=24.12
X217 x1_d_p0 c0 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=1.885 ps=13.58 w=6.5 l=0.15
X218 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X219 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X220 b c1 x1_d_n1 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X221 b c2 x1_d_n2 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X222 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X223 top_p x1_d_p3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X224 top_p x1_d_p0 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X225 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X226 x1_d_n2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X227 net_24_285_n21_72 x1_d_n2 b sky130_fd_pr__res_high_po_0p35 l=24.12
X228 net_35_515_n21_72 net_36_345_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X229 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X230 net_17_385_n21_72 vl b sky130_fd_pr__res_high_po_0p35 l=24.12
X231 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X232 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X233 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X234 x1_d_p1 c1 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=1.885 ps=13.58 w=6.5 l=0.15
X235 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X236 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X237 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X238 top_p x1_d_p3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X239 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X240 b c1 x1_d_n1 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X241 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X242 top_p top_p sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X243 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X244 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X245 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X246 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X247 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X248 top_n x1_d_n2 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X249 x1_d_p2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X250 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X251 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X252 net_5_505_n21_72 x1_d_n0 b sky130_fd_pr__res_high_po_0p35 l=24.12
X253 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X254 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X255 top_n x1_d_n3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X256 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X257 x1_d_p1 c1 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=6.79 as=0.9425 ps=6.79 w=6.5 l=0.15
X258 net_n36_695_n21_72 net_n37_525_n47_84 b sky130_fd_pr__res_high_po_0p35 l=24.12
X259 net_n36_695_n21_72 b b sky130_fd_pr__res_high_po_0p35 l=24.12
Cw0 b c0 1.90409e-15
Cw1 b c1 5.08577e-15
Cw2 b c2 8.31666e-15
Cw3 b c3 1.84851e-14
Cw4 b net_12_405_n21_72 7.0487e-16
Cw5 b net_13_235_n47_84 6.9583e-16
Cw6 b net_14_065_n21_72 4.0787e-16
Cw7 b net_15_725_n21_72 4.0884e-16
Cw8 b net_16_555_n47_84 3.9846e-16
Cw9 b net_17_385_n21_72 7.0526e-16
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
Cw23 b net_3_845_n21_72 4.0899e-16
Cw24 b net_40_495_n21_72 7.0408e-16
Cw25 b net_5_505_n21_72 4.0866e-16
Cw26 b net_6_335_n47_84 3.9846e-16
Cw27 b net_7_165_n21_72 7.0579e-16
Cw28 b net_n13_585_n21_72 7.0487e-16
Cw29 b net_n14_415_n47_84 6.9583e-16
Cw30 b net_n15_245_n21_72 4.0853e-16
Cw31 b net_n16_905_n21_72 4.0766e-16
Cw32 b net_n17_735_n47_84 3.9846e-16
Cw33 b net_n18_565_n21_72 7.0526e-16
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
Cw48 b net_n5_025_n21_72 4.0879e-16
Cw49 b net_n6_685_n21_72 4.0886e-16
Cw50 b net_n7_515_n47_84 3.9846e-16
Cw51 b net_n8_345_n21_72 7.0579e-16
Cw52 b top_n 1.27339e-14
Cw53 b top_p 1.27339e-14
Cw54 b vl 1.78983e-14
Cw55 b x1_d_n0 1.30851e-14
Cw56 b x1_d_n1 2.27766e-14
Cw57 b x1_d_n2 3.74834e-14
Cw58 b x1_d_n3 7.44539e-14
Cw59 b x1_d_p0 1.30851e-14
Cw60 b x1_d_p1 2.27766e-14
Cw61 b x1_d_p2 3.74834e-14
Cw62 b x1_d_p3 7.44539e-14
Cw63 c0 c1 1.07459e-15
Cw64 c0 c2 4.71e-18
Cw65 c0 c3 2.72e-18
Cw66 c0 x1_d_n0 4.394e-16
Cw67 c0 x1_d_n3 1.115e-17
Cw68 c0 x1_d_p0 4.394e-16
Cw69 c0 x1_d_p3 1.115e-17
Cw70 c1 c2 3.09913e-15
Cw71 c1 c3 1.06e-17
Cw72 c1 x1_d_n0 1.0207e-16
Cw73 c1 x1_d_n1 1.1942e-15
Cw74 c1 x1_d_n2 4.35e-18
Cw75 c1 x1_d_n3 4.766e-17
Cw76 c1 x1_d_p0 1.0207e-16
Cw77 c1 x1_d_p1 1.1942e-15
Cw78 c1 x1_d_p2 4.35e-18
Cw79 c1 x1_d_p3 4.766e-17
Cw80 c2 c3 5.11253e-15
Cw81 c2 x1_d_n0 8.686e-17
Cw82 c2 x1_d_n1 1.193e-16
Cw83 c2 x1_d_n2 2.06326e-15
Cw84 c2 x1_d_n3 1.1216e-16
Cw85 c2 x1_d_p0 8.686e-17
Cw86 c2 x1_d_p1 1.193e-16
Cw87 c2 x1_d_p2 2.06326e-15
Cw88 c2 x1_d_p3 1.1216e-16
Cw89 c3 x1_d_n0 1.1169e-16
Cw90 c3 x1_d_n1 1.2222e-16
Cw91 c3 x1_d_n2 2.1135e-16
Cw92 c3 x1_d_n3 4.50185e-15
Cw93 c3 x1_d_p0 1.1169e-16
Cw94 c3 x1_d_p1 1.2222e-16
Cw95 c3 x1_d_p2 2.1135e-16
Cw96 c3 x1_d_p3 4.50185e-15
Cw97 net_12_405_n21_72 net_14_065_n21_72 2.9626e-16
Cw98 net_12_405_n21_72 x1_d_n1 9.67e-18
Cw99 net_13_235_n47_84 vl 2.059e-17
Cw100 net_13_235_n47_84 x1_d_n1 3.1698e-16
Cw101 net_14_065_n21_72 net_15_725_n21_72 2.9626e-16
Cw102 net_14_065_n21_72 x1_d_n1 1.5953e-16
Cw103 net_15_725_n21_72 net_17_385_n21_72 2.9626e-16
Cw104 net_15_725_n21_72 x1_d_n1 3.8888e-16
Cw105 net_16_555_n47_84 vl 3.2675e-16
Cw106 net_16_555_n47_84 x1_d_n1 3.9291e-16
Cw107 net_17_385_n21_72 x1_d_n1 1.704e-17
Cw108 net_22_625_n21_72 net_24_285_n21_72 2.9626e-16
Cw109 net_22_625_n21_72 x1_d_n1 1e-18
Cw110 net_22_625_n21_72 x1_d_n2 1.304e-17
Cw111 net_23_455_n47_84 vl 2.059e-17
Cw112 net_23_455_n47_84 x1_d_n2 3.1698e-16
Cw113 net_24_285_n21_72 net_25_945_n21_72 2.9626e-16
Cw114 net_24_285_n21_72 x1_d_n2 1.5953e-16
Cw115 net_25_945_n21_72 net_27_605_n21_72 2.9626e-16
Cw116 net_25_945_n21_72 x1_d_n2 5.8307e-16
Cw117 net_26_775_n47_84 vl 3.1454e-16
Cw118 net_26_775_n47_84 x1_d_n2 7.9374e-16
Cw119 net_27_605_n21_72 x1_d_n2 3.5612e-16
Cw120 net_2_185_n21_72 net_3_845_n21_72 2.9626e-16
Cw121 net_2_185_n21_72 x1_d_n0 8.81e-18
Cw122 net_35_515_n21_72 net_37_175_n21_72 2.9626e-16
Cw123 net_35_515_n21_72 x1_d_n3 1.304e-17
Cw124 net_36_345_n47_84 vl 2.059e-17
Cw125 net_36_345_n47_84 x1_d_n3 3.1698e-16
Cw126 net_37_175_n21_72 net_38_835_n21_72 2.9626e-16
Cw127 net_37_175_n21_72 x1_d_n3 1.5953e-16
Cw128 net_38_835_n21_72 net_40_495_n21_72 2.9626e-16
Cw129 net_38_835_n21_72 x1_d_n3 3.1635e-16
Cw130 net_39_665_n47_84 vl 3.2675e-16
Cw131 net_39_665_n47_84 x1_d_n3 3.4477e-16
Cw132 net_3_015_n47_84 vl 2.059e-17
Cw133 net_3_015_n47_84 x1_d_n0 3.1698e-16
Cw134 net_3_845_n21_72 net_5_505_n21_72 2.9626e-16
Cw135 net_3_845_n21_72 x1_d_n0 1.5729e-16
Cw136 net_40_495_n21_72 x1_d_n3 1.757e-17
Cw137 net_5_505_n21_72 net_7_165_n21_72 2.9626e-16
Cw138 net_5_505_n21_72 x1_d_n0 2.3534e-16
Cw139 net_6_335_n47_84 vl 3.2675e-16
Cw140 net_6_335_n47_84 x1_d_n0 3.2478e-16
Cw141 net_7_165_n21_72 x1_d_n0 1.072e-17
Cw142 net_n13_585_n21_72 net_n15_245_n21_72 2.9626e-16
Cw143 net_n13_585_n21_72 x1_d_p1 9.67e-18
Cw144 net_n14_415_n47_84 vl 2.059e-17
Cw145 net_n14_415_n47_84 x1_d_p1 3.1698e-16
Cw146 net_n15_245_n21_72 net_n16_905_n21_72 2.9626e-16
Cw147 net_n15_245_n21_72 x1_d_p1 1.5953e-16
Cw148 net_n16_905_n21_72 net_n18_565_n21_72 2.9626e-16
Cw149 net_n16_905_n21_72 x1_d_p1 3.8888e-16
Cw150 net_n17_735_n47_84 vl 3.2675e-16
Cw151 net_n17_735_n47_84 x1_d_p1 3.9291e-16
Cw152 net_n18_565_n21_72 x1_d_p1 1.704e-17
Cw153 net_n23_805_n21_72 net_n25_465_n21_72 2.9626e-16
Cw154 net_n23_805_n21_72 x1_d_p1 1e-18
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
Cw181 net_n5_025_n21_72 x1_d_p0 1.5729e-16
Cw182 net_n6_685_n21_72 net_n8_345_n21_72 2.9626e-16
Cw183 net_n6_685_n21_72 x1_d_p0 2.3534e-16
Cw184 net_n7_515_n47_84 vl 3.2675e-16
Cw185 net_n7_515_n47_84 x1_d_p0 3.2478e-16
Cw186 net_n8_345_n21_72 x1_d_p0 1.072e-17
Cw187 top_n top_p 3.633e-17
Cw188 top_n x1_d_n0 4.00896e-15
Cw189 top_n x1_d_n1 8.46979e-15
Cw190 top_n x1_d_n2 1.5871e-14
Cw191 top_n x1_d_n3 3.2659e-14
Cw192 top_p x1_d_p0 4.00896e-15
Cw193 top_p x1_d_p1 8.46979e-15
Cw194 top_p x1_d_p2 1.5871e-14
Cw195 top_p x1_d_p3 3.2659e-14
Cw196 vl x1_d_n0 3.999e-17
Cw197 vl x1_d_n1 5.587e-17
Cw198 vl x1_d_n2 1.6552e-16
Cw199 vl x1_d_n3 4.675e-17
Cw200 vl x1_d_p0 3.999e-17
Cw201 vl x1_d_p1 5.587e-17
Cw202 vl x1_d_p2 1.6552e-16
Cw203 vl x1_d_p3 4.675e-17
Cw204 x1_d_n0 x1_d_n1 4.3219e-15
Cw205 x1_d_n0 x1_d_n2 4.7737e-16
Cw206 x1_d_n0 x1_d_n3 1.23497e-15
Cw207 x1_d_n0 x1_d_p0 3.116e-17
Cw208 x1_d_n0 x1_d_p3 1.38e-18
Cw209 x1_d_n1 x1_d_n2 2.40697e-15
Cw210 x1_d_n1 x1_d_n3 5.88955e-15
Cw211 x1_d_n1 x1_d_p1 3.116e-17
Cw212 x1_d_n1 x1_d_p3 1.38e-18
Cw213 x1_d_n2 x1_d_n3 1.05766e-14
Cw214 x1_d_n2 x1_d_p2 5.484e-17
Cw215 x1_d_n2 x1_d_p3 1.456e-17
Cw216 x1_d_n3 x1_d_p0 1.38e-18
Cw217 x1_d_n3 x1_d_p1 1.38e-18
Cw218 x1_d_n3 x1_d_p2 1.456e-17
Cw219 x1_d_n3 x1_d_p3 4.6243e-16
Cw220 x1_d_p0 x1_d_p1 4.3219e-15
Cw221 x1_d_p0 x1_d_p2 4.7737e-16
Cw222 x1_d_p0 x1_d_p3 1.23497e-15
Cw223 x1_d_p1 x1_d_p2 2.40697e-15
Cw224 x1_d_p1 x1_d_p3 5.88955e-15
Cw225 x1_d_p2 x1_d_p3 1.05766e-14
.ends tilco_mimbank_vco
