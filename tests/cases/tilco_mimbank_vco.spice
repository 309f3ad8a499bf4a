* written by signoff extract build/prims_conly.toml tilco_mimbank_vco on 8b8a321, where build/prims_conly.toml is signoff/prims.toml without the [[cell]] entries of the tilco_mimbank sets, so capacitance only
* tilco_mimbank_vco, extracted by Magic
.subckt tilco_mimbank_vco top_p top_n c0 c1 c2 c3 vl b
X0 x1_d_p1 c1 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X1 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X2 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X3 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X4 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X5 b c0 x1_d_n0 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X6 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X7 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X8 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X9 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X10 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X11 net_43_445_n23_07 b b sky130_fd_pr__res_high_po_0p35 l=24.12
X12 b c2 x1_d_p2 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X13 b c1 x1_d_n1 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X14 x1_d_n1 c1 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X15 net_n49_605_n23_07 vl b sky130_fd_pr__res_high_po_0p35 l=24.12
X16 net_30_325_n23_07 net_31_155_n49_19 b sky130_fd_pr__res_high_po_0p35 l=24.12
X17 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X18 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X19 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X20 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X21 top_p x1_d_p3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X22 b c2 x1_d_n2 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X23 net_45_105_n23_07 x1_d_n1 b sky130_fd_pr__res_high_po_0p35 l=24.12
X24 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X25 net_n54_845_n23_07 net_n55_675_n49_19 b sky130_fd_pr__res_high_po_0p35 l=24.12
X26 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X27 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X28 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X29 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X30 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X31 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X32 b c2 x1_d_p2 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X33 b c1 x1_d_p1 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X34 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X35 net_n58_165_n23_07 x1_d_p0 b sky130_fd_pr__res_high_po_0p35 l=24.12
X36 top_p x1_d_p2 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X37 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X38 net_53_665_n23_07 b b sky130_fd_pr__res_high_po_0p35 l=24.12
X39 x1_d_n2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X40 net_n10_875_n23_07 b b sky130_fd_pr__res_high_po_0p35 l=24.12
X41 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X42 b c0 x1_d_p0 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X43 b c1 x1_d_n1 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X44 net_n44_625_n23_07 b b sky130_fd_pr__res_high_po_0p35 l=24.12
X45 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X46 top_p x1_d_p1 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X47 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X48 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X49 net_9_695_n23_07 b b sky130_fd_pr__res_high_po_0p35 l=24.12
X50 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X51 net_55_325_n23_07 x1_d_n0 b sky130_fd_pr__res_high_po_0p35 l=24.12
X52 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X53 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X54 x1_d_n2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X55 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X56 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X57 b c2 x1_d_p2 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X58 x1_d_p2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X59 net_n31_505_n23_07 net_n32_335_n49_19 b sky130_fd_pr__res_high_po_0p35 l=24.12
X60 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X61 top_n x1_d_n0 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X62 net_n46_285_n23_07 x1_d_p1 b sky130_fd_pr__res_high_po_0p35 l=24.12
X63 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X64 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X65 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X66 net_n46_285_n23_07 net_n45_455_n49_19 b sky130_fd_pr__res_high_po_0p35 l=24.12
X67 net_11_355_n23_07 x1_d_n3 b sky130_fd_pr__res_high_po_0p35 l=24.12
X68 b c2 x1_d_n2 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X69 x1_d_n2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X70 x1_d_n2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X71 net_11_355_n23_07 net_10_525_n49_19 b sky130_fd_pr__res_high_po_0p35 l=24.12
X72 top_p x1_d_p3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X73 x1_d_p2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X74 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X75 b c2 x1_d_p2 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X76 x1_d_n0 c0 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X77 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X78 top_n x1_d_n3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X79 x1_d_p2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X80 x1_d_n2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X81 net_n34_825_n23_07 x1_d_p2 b sky130_fd_pr__res_high_po_0p35 l=24.12
X82 top_n x1_d_n2 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X83 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X84 b c0 x1_d_p0 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=7.08 as=0.47125 ps=3.54 w=3.25 l=0.15
X85 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X86 net_48_425_n23_07 net_47_595_n49_19 b sky130_fd_pr__res_high_po_0p35 l=24.12
X87 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X88 b c2 x1_d_n2 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X89 x1_d_n2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X90 b c2 x1_d_p2 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X91 x1_d_p2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X92 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X93 x1_d_n1 c1 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X94 net_n36_485_n23_07 vl b sky130_fd_pr__res_high_po_0p35 l=24.12
X95 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X96 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X97 net_n59_825_n23_07 vl b sky130_fd_pr__res_high_po_0p35 l=24.12
X98 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X99 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X100 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X101 top_n x1_d_n3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X102 x1_d_n2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X103 net_n12_535_n23_07 x1_d_p3 b sky130_fd_pr__res_high_po_0p35 l=24.12
X104 b c1 x1_d_p1 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X105 x1_d_p1 c1 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X106 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X107 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X108 net_n12_535_n23_07 net_n11_705_n49_19 b sky130_fd_pr__res_high_po_0p35 l=24.12
X109 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X110 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X111 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X112 x1_d_n0 c0 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.9425 ps=7.08 w=3.25 l=0.15
X113 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X114 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X115 b c1 x1_d_n1 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X116 x1_d_p2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X117 x1_d_n1 c1 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X118 x1_d_n1 c1 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X119 b c1 x1_d_n1 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X120 net_n15_855_n23_07 net_n15_025_n49_19 b sky130_fd_pr__res_high_po_0p35 l=24.12
X121 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X122 b c1 x1_d_p1 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X123 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X124 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X125 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X126 net_n49_605_n23_07 net_n48_775_n49_19 b sky130_fd_pr__res_high_po_0p35 l=24.12
X127 net_30_325_n23_07 b b sky130_fd_pr__res_high_po_0p35 l=24.12
X128 net_14_675_n23_07 net_13_845_n49_19 b sky130_fd_pr__res_high_po_0p35 l=24.12
X129 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X130 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X131 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X132 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X133 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X134 top_p x1_d_p3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X135 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X136 b c1 x1_d_p1 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X137 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.9425 ps=7.08 w=3.25 l=0.15
X138 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X139 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X140 b c2 x1_d_n2 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X141 top_p x1_d_p2 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X142 x1_d_n1 c1 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X143 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X144 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X145 top_p x1_d_p1 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X146 b c2 x1_d_n2 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X147 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X148 net_55_325_n23_07 net_54_495_n49_19 b sky130_fd_pr__res_high_po_0p35 l=24.12
X149 b c2 x1_d_p2 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X150 net_n31_505_n23_07 b b sky130_fd_pr__res_high_po_0p35 l=24.12
X151 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X152 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X153 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X154 net_45_105_n23_07 net_44_275_n49_19 b sky130_fd_pr__res_high_po_0p35 l=24.12
X155 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X156 net_n54_845_n23_07 b b sky130_fd_pr__res_high_po_0p35 l=24.12
X157 top_n x1_d_n3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X158 top_p x1_d_p3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X159 b c2 x1_d_n2 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X160 x1_d_p2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X161 b c2 x1_d_p2 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X162 x1_d_n0 c0 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X163 b c0 x1_d_n0 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X164 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X165 net_n56_505_n23_07 x1_d_p0 b sky130_fd_pr__res_high_po_0p35 l=24.12
X166 net_33_645_n23_07 x1_d_n2 b sky130_fd_pr__res_high_po_0p35 l=24.12
X167 x1_d_p2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X168 b c2 x1_d_p2 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X169 b c2 x1_d_n2 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X170 b c1 x1_d_n1 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=7.08 as=0.47125 ps=3.54 w=3.25 l=0.15
X171 net_31_985_n23_07 x1_d_n2 b sky130_fd_pr__res_high_po_0p35 l=24.12
X172 x1_d_p1 c1 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X173 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X174 top_n top_n sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X175 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X176 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X177 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X178 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X179 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X180 b c2 x1_d_n2 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X181 net_35_305_n23_07 vl b sky130_fd_pr__res_high_po_0p35 l=24.12
X182 x1_d_p2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X183 b c2 x1_d_p2 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X184 b c2 x1_d_p2 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X185 b c1 x1_d_n1 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.9425 ps=7.08 w=3.25 l=0.15
X186 net_35_305_n23_07 net_34_475_n49_19 b sky130_fd_pr__res_high_po_0p35 l=24.12
X187 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X188 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X189 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X190 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X191 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X192 net_n59_825_n23_07 net_n58_995_n49_19 b sky130_fd_pr__res_high_po_0p35 l=24.12
X193 top_p x1_d_p3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X194 x1_d_n2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X195 b c2 x1_d_n2 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X196 b c1 x1_d_p1 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X197 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X198 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X199 net_n10_875_n23_07 net_n11_705_n49_19 b sky130_fd_pr__res_high_po_0p35 l=24.12
X200 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X201 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X202 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X203 net_58_645_n23_07 net_57_815_n49_19 b sky130_fd_pr__res_high_po_0p35 l=24.12
X204 net_56_985_n23_07 net_57_815_n49_19 b sky130_fd_pr__res_high_po_0p35 l=24.12
X205 b c2 x1_d_p2 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X206 b c1 x1_d_n1 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X207 x1_d_p1 c1 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=7.08 as=0.47125 ps=3.54 w=3.25 l=0.15
X208 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X209 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X210 net_n33_165_n23_07 x1_d_p2 b sky130_fd_pr__res_high_po_0p35 l=24.12
X211 top_p x1_d_p2 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X212 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X213 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X214 net_n47_945_n23_07 net_n48_775_n49_19 b sky130_fd_pr__res_high_po_0p35 l=24.12
X215 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X216 net_13_015_n23_07 net_13_845_n49_19 b sky130_fd_pr__res_high_po_0p35 l=24.12
X217 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X218 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X219 net_n36_485_n23_07 net_n35_655_n49_19 b sky130_fd_pr__res_high_po_0p35 l=24.12
X220 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X221 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X222 top_n x1_d_n3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X223 x1_d_p2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X224 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X225 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X226 x1_d_p1 c1 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X227 b c1 x1_d_p1 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X228 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X229 x1_d_n2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X230 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X231 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X232 top_n x1_d_n2 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X233 x1_d_p2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X234 top_p x1_d_p0 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X235 net_n14_195_n23_07 net_n15_025_n49_19 b sky130_fd_pr__res_high_po_0p35 l=24.12
X236 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X237 net_n14_195_n23_07 x1_d_p3 b sky130_fd_pr__res_high_po_0p35 l=24.12
X238 x1_d_n2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X239 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X240 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X241 b c2 x1_d_p2 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X242 x1_d_p2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=7.08 as=0.47125 ps=3.54 w=3.25 l=0.15
X243 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X244 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X245 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X246 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X247 net_n15_855_n23_07 vl b sky130_fd_pr__res_high_po_0p35 l=24.12
X248 top_p x1_d_p3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X249 b c2 x1_d_p2 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X250 x1_d_p2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X251 x1_d_p2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X252 x1_d_n2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X253 net_n56_505_n23_07 net_n55_675_n49_19 b sky130_fd_pr__res_high_po_0p35 l=24.12
X254 net_31_985_n23_07 net_31_155_n49_19 b sky130_fd_pr__res_high_po_0p35 l=24.12
X255 b c1 x1_d_p1 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X256 x1_d_p1 c1 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X257 x1_d_p0 c0 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X258 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X259 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X260 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X261 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X262 b c2 x1_d_n2 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X263 x1_d_n2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X264 x1_d_n2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X265 x1_d_p2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X266 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=7.08 as=0.47125 ps=3.54 w=3.25 l=0.15
X267 x1_d_n1 c1 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X268 b c1 x1_d_n1 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X269 top_n x1_d_n1 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X270 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X271 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X272 x1_d_n2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X273 net_53_665_n23_07 net_54_495_n49_19 b sky130_fd_pr__res_high_po_0p35 l=24.12
X274 b c1 x1_d_p1 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X275 x1_d_p1 c1 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X276 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X277 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X278 net_9_695_n23_07 net_10_525_n49_19 b sky130_fd_pr__res_high_po_0p35 l=24.12
X279 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X280 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X281 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X282 net_43_445_n23_07 net_44_275_n49_19 b sky130_fd_pr__res_high_po_0p35 l=24.12
X283 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X284 b c2 x1_d_n2 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=7.08 as=0.47125 ps=3.54 w=3.25 l=0.15
X285 top_n x1_d_n3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X286 x1_d_p2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X287 x1_d_n1 c1 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X288 net_56_985_n23_07 x1_d_n0 b sky130_fd_pr__res_high_po_0p35 l=24.12
X289 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X290 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.9425 ps=7.08 w=3.25 l=0.15
X291 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X292 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X293 net_n33_165_n23_07 net_n32_335_n49_19 b sky130_fd_pr__res_high_po_0p35 l=24.12
X294 top_p x1_d_p3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X295 net_46_765_n23_07 net_47_595_n49_19 b sky130_fd_pr__res_high_po_0p35 l=24.12
X296 net_46_765_n23_07 x1_d_n1 b sky130_fd_pr__res_high_po_0p35 l=24.12
X297 x1_d_p1 c1 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.9425 ps=7.08 w=3.25 l=0.15
X298 x1_d_p3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X299 x1_d_n2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X300 top_p x1_d_p2 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X301 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X302 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X303 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X304 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X305 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X306 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X307 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X308 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X309 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X310 top_n x1_d_n3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X311 x1_d_p2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.9425 ps=7.08 w=3.25 l=0.15
X312 net_n58_165_n23_07 net_n58_995_n49_19 b sky130_fd_pr__res_high_po_0p35 l=24.12
X313 b b sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X314 x1_d_p1 c1 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X315 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X316 top_p top_p sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X317 net_33_645_n23_07 net_34_475_n49_19 b sky130_fd_pr__res_high_po_0p35 l=24.12
X318 top_p x1_d_p3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X319 b c2 x1_d_n2 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X320 x1_d_n1 c1 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X321 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X322 net_n44_625_n23_07 net_n45_455_n49_19 b sky130_fd_pr__res_high_po_0p35 l=24.12
X323 top_n x1_d_n1 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X324 x1_d_p0 c0 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.9425 ps=7.08 w=3.25 l=0.15
X325 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X326 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X327 top_n x1_d_n3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X328 top_n x1_d_n2 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X329 net_n47_945_n23_07 x1_d_p1 b sky130_fd_pr__res_high_po_0p35 l=24.12
X330 net_13_015_n23_07 x1_d_n3 b sky130_fd_pr__res_high_po_0p35 l=24.12
X331 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=7.08 as=0.47125 ps=3.54 w=3.25 l=0.15
X332 b c2 x1_d_n2 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X333 x1_d_p2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X334 b c2 x1_d_p2 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X335 b c0 x1_d_n0 b sky130_fd_pr__nfet_01v8 ad=0.9425 pd=7.08 as=0.47125 ps=3.54 w=3.25 l=0.15
X336 top_n x1_d_n2 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X337 net_58_645_n23_07 vl b sky130_fd_pr__res_high_po_0p35 l=24.12
X338 net_14_675_n23_07 vl b sky130_fd_pr__res_high_po_0p35 l=24.12
X339 net_n34_825_n23_07 net_n35_655_n49_19 b sky130_fd_pr__res_high_po_0p35 l=24.12
X340 top_n x1_d_n3 sky130_fd_pr__cap_mim_m3_1 l=6 w=6
X341 b c2 x1_d_p2 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X342 b c2 x1_d_n2 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.9425 ps=7.08 w=3.25 l=0.15
X343 b c2 x1_d_n2 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X344 net_48_425_n23_07 vl b sky130_fd_pr__res_high_po_0p35 l=24.12
X345 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X346 b c0 x1_d_p0 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X347 x1_d_p0 c0 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X348 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X349 x1_d_n2 c2 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X350 b c2 x1_d_n2 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X351 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X352 b c2 x1_d_p2 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X353 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X354 b c1 x1_d_n1 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X355 x1_d_n3 c3 b b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X356 b c3 x1_d_p3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X357 b c3 x1_d_n3 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
X358 b b b sky130_fd_pr__res_high_po_0p35 l=24.12
X359 b c2 x1_d_n2 b sky130_fd_pr__nfet_01v8 ad=0.47125 pd=3.54 as=0.47125 ps=3.54 w=3.25 l=0.15
Cw0 b c0 9.37957e-15
Cw1 b c1 8.84992e-15
Cw2 b c2 1.42176e-14
Cw3 b c3 2.05485e-14
Cw4 b net_10_525_n49_19 6.9852e-16
Cw5 b net_11_355_n23_07 4.2692e-16
Cw6 b net_13_015_n23_07 4.2692e-16
Cw7 b net_13_845_n49_19 4.0115e-16
Cw8 b net_14_675_n23_07 7.3265e-16
Cw9 b net_30_325_n23_07 7.3265e-16
Cw10 b net_31_155_n49_19 6.9852e-16
Cw11 b net_31_985_n23_07 4.22e-16
Cw12 b net_33_645_n23_07 4.2692e-16
Cw13 b net_34_475_n49_19 4.0115e-16
Cw14 b net_35_305_n23_07 7.3265e-16
Cw15 b net_43_445_n23_07 7.3265e-16
Cw16 b net_44_275_n49_19 6.9852e-16
Cw17 b net_45_105_n23_07 4.22e-16
Cw18 b net_46_765_n23_07 4.2692e-16
Cw19 b net_47_595_n49_19 4.0115e-16
Cw20 b net_48_425_n23_07 7.3265e-16
Cw21 b net_53_665_n23_07 7.3265e-16
Cw22 b net_54_495_n49_19 6.9864e-16
Cw23 b net_55_325_n23_07 4.2692e-16
Cw24 b net_56_985_n23_07 4.2693e-16
Cw25 b net_57_815_n49_19 4.0116e-16
Cw26 b net_58_645_n23_07 7.3266e-16
Cw27 b net_9_695_n23_07 7.3265e-16
Cw28 b net_n10_875_n23_07 7.3265e-16
Cw29 b net_n11_705_n49_19 6.9852e-16
Cw30 b net_n12_535_n23_07 4.2692e-16
Cw31 b net_n14_195_n23_07 4.2692e-16
Cw32 b net_n15_025_n49_19 4.0115e-16
Cw33 b net_n15_855_n23_07 7.3265e-16
Cw34 b net_n31_505_n23_07 7.3265e-16
Cw35 b net_n32_335_n49_19 6.9852e-16
Cw36 b net_n33_165_n23_07 4.22e-16
Cw37 b net_n34_825_n23_07 4.2692e-16
Cw38 b net_n35_655_n49_19 4.0115e-16
Cw39 b net_n36_485_n23_07 7.3265e-16
Cw40 b net_n44_625_n23_07 7.3265e-16
Cw41 b net_n45_455_n49_19 6.9852e-16
Cw42 b net_n46_285_n23_07 4.22e-16
Cw43 b net_n47_945_n23_07 4.2692e-16
Cw44 b net_n48_775_n49_19 4.0115e-16
Cw45 b net_n49_605_n23_07 7.3265e-16
Cw46 b net_n54_845_n23_07 7.3265e-16
Cw47 b net_n55_675_n49_19 6.9864e-16
Cw48 b net_n56_505_n23_07 4.2692e-16
Cw49 b net_n58_165_n23_07 4.2693e-16
Cw50 b net_n58_995_n49_19 4.0116e-16
Cw51 b net_n59_825_n23_07 7.3266e-16
Cw52 b top_n 2.71636e-14
Cw53 b top_p 2.71636e-14
Cw54 b vl 1.91555e-14
Cw55 b x1_d_n0 1.31462e-14
Cw56 b x1_d_n1 2.40021e-14
Cw57 b x1_d_n2 4.5558e-14
Cw58 b x1_d_n3 9.05068e-14
Cw59 b x1_d_p0 1.31462e-14
Cw60 b x1_d_p1 2.40021e-14
Cw61 b x1_d_p2 4.5558e-14
Cw62 b x1_d_p3 9.05068e-14
Cw63 c0 c1 9.93594e-15
Cw64 c0 c2 6.14e-17
Cw65 c0 c3 7.562e-17
Cw66 c0 x1_d_n0 8.9034e-16
Cw67 c0 x1_d_n1 2.7023e-16
Cw68 c0 x1_d_n2 8.2034e-16
Cw69 c0 x1_d_n3 1.95947e-15
Cw70 c0 x1_d_p0 8.9034e-16
Cw71 c0 x1_d_p1 2.7023e-16
Cw72 c0 x1_d_p2 8.2034e-16
Cw73 c0 x1_d_p3 1.95947e-15
Cw74 c1 c2 8.15795e-15
Cw75 c1 c3 1.3692e-16
Cw76 c1 x1_d_n0 8.922e-17
Cw77 c1 x1_d_n1 1.70521e-15
Cw78 c1 x1_d_n2 6.2809e-16
Cw79 c1 x1_d_n3 1.54232e-15
Cw80 c1 x1_d_p0 8.922e-17
Cw81 c1 x1_d_p1 1.70521e-15
Cw82 c1 x1_d_p2 6.2809e-16
Cw83 c1 x1_d_p3 1.54232e-15
Cw84 c2 c3 5.20028e-15
Cw85 c2 x1_d_n0 4.993e-17
Cw86 c2 x1_d_n1 3.057e-17
Cw87 c2 x1_d_n2 3.74818e-15
Cw88 c2 x1_d_n3 1.56662e-15
Cw89 c2 x1_d_p0 4.993e-17
Cw90 c2 x1_d_p1 3.057e-17
Cw91 c2 x1_d_p2 3.74818e-15
Cw92 c2 x1_d_p3 1.56662e-15
Cw93 c3 x1_d_n1 1.232e-17
Cw94 c3 x1_d_n2 2.13e-17
Cw95 c3 x1_d_n3 6.78019e-15
Cw96 c3 x1_d_p1 1.232e-17
Cw97 c3 x1_d_p2 2.13e-17
Cw98 c3 x1_d_p3 6.78019e-15
Cw99 net_10_525_n49_19 vl 2.059e-17
Cw100 net_10_525_n49_19 x1_d_n3 3.1844e-16
Cw101 net_11_355_n23_07 net_13_015_n23_07 2.9626e-16
Cw102 net_11_355_n23_07 net_9_695_n23_07 2.9626e-16
Cw103 net_11_355_n23_07 x1_d_n3 1.7414e-16
Cw104 net_13_015_n23_07 net_14_675_n23_07 2.9626e-16
Cw105 net_13_015_n23_07 x1_d_n3 1.7414e-16
Cw106 net_13_845_n49_19 vl 3.2675e-16
Cw107 net_13_845_n49_19 x1_d_n3 3.1844e-16
Cw108 net_14_675_n23_07 x1_d_n3 9.2e-18
Cw109 net_30_325_n23_07 net_31_985_n23_07 2.9626e-16
Cw110 net_30_325_n23_07 x1_d_n2 1.072e-17
Cw111 net_31_155_n49_19 vl 2.059e-17
Cw112 net_31_155_n49_19 x1_d_n2 3.2478e-16
Cw113 net_31_985_n23_07 net_33_645_n23_07 2.9626e-16
Cw114 net_31_985_n23_07 x1_d_n2 2.396e-16
Cw115 net_33_645_n23_07 net_35_305_n23_07 2.9626e-16
Cw116 net_33_645_n23_07 x1_d_n2 1.7627e-16
Cw117 net_34_475_n49_19 vl 3.2675e-16
Cw118 net_34_475_n49_19 x1_d_n2 3.1844e-16
Cw119 net_35_305_n23_07 x1_d_n2 9.2e-18
Cw120 net_43_445_n23_07 net_45_105_n23_07 2.9626e-16
Cw121 net_43_445_n23_07 x1_d_n1 1.072e-17
Cw122 net_44_275_n49_19 vl 2.059e-17
Cw123 net_44_275_n49_19 x1_d_n1 3.2478e-16
Cw124 net_45_105_n23_07 net_46_765_n23_07 2.9626e-16
Cw125 net_45_105_n23_07 x1_d_n1 2.396e-16
Cw126 net_46_765_n23_07 net_48_425_n23_07 2.9626e-16
Cw127 net_46_765_n23_07 x1_d_n1 1.7627e-16
Cw128 net_47_595_n49_19 vl 3.2675e-16
Cw129 net_47_595_n49_19 x1_d_n1 3.1844e-16
Cw130 net_48_425_n23_07 x1_d_n1 9.2e-18
Cw131 net_53_665_n23_07 net_55_325_n23_07 2.9626e-16
Cw132 net_53_665_n23_07 x1_d_n0 9.2e-18
Cw133 net_54_495_n49_19 vl 2.059e-17
Cw134 net_54_495_n49_19 x1_d_n0 3.1844e-16
Cw135 net_55_325_n23_07 net_56_985_n23_07 2.9626e-16
Cw136 net_55_325_n23_07 x1_d_n0 1.7414e-16
Cw137 net_56_985_n23_07 net_58_645_n23_07 2.9626e-16
Cw138 net_56_985_n23_07 x1_d_n0 1.7414e-16
Cw139 net_57_815_n49_19 vl 3.2675e-16
Cw140 net_57_815_n49_19 x1_d_n0 3.1844e-16
Cw141 net_58_645_n23_07 x1_d_n0 9.2e-18
Cw142 net_9_695_n23_07 x1_d_n3 9.2e-18
Cw143 net_n10_875_n23_07 net_n12_535_n23_07 2.9626e-16
Cw144 net_n10_875_n23_07 x1_d_p3 9.2e-18
Cw145 net_n11_705_n49_19 vl 2.059e-17
Cw146 net_n11_705_n49_19 x1_d_p3 3.1844e-16
Cw147 net_n12_535_n23_07 net_n14_195_n23_07 2.9626e-16
Cw148 net_n12_535_n23_07 x1_d_p3 1.7414e-16
Cw149 net_n14_195_n23_07 net_n15_855_n23_07 2.9626e-16
Cw150 net_n14_195_n23_07 x1_d_p3 1.7414e-16
Cw151 net_n15_025_n49_19 vl 3.2675e-16
Cw152 net_n15_025_n49_19 x1_d_p3 3.1844e-16
Cw153 net_n15_855_n23_07 x1_d_p3 9.2e-18
Cw154 net_n31_505_n23_07 net_n33_165_n23_07 2.9626e-16
Cw155 net_n31_505_n23_07 x1_d_p2 1.072e-17
Cw156 net_n32_335_n49_19 vl 2.059e-17
Cw157 net_n32_335_n49_19 x1_d_p2 3.2478e-16
Cw158 net_n33_165_n23_07 net_n34_825_n23_07 2.9626e-16
Cw159 net_n33_165_n23_07 x1_d_p2 2.396e-16
Cw160 net_n34_825_n23_07 net_n36_485_n23_07 2.9626e-16
Cw161 net_n34_825_n23_07 x1_d_p2 1.7627e-16
Cw162 net_n35_655_n49_19 vl 3.2675e-16
Cw163 net_n35_655_n49_19 x1_d_p2 3.1844e-16
Cw164 net_n36_485_n23_07 x1_d_p2 9.2e-18
Cw165 net_n44_625_n23_07 net_n46_285_n23_07 2.9626e-16
Cw166 net_n44_625_n23_07 x1_d_p1 1.072e-17
Cw167 net_n45_455_n49_19 vl 2.059e-17
Cw168 net_n45_455_n49_19 x1_d_p1 3.2478e-16
Cw169 net_n46_285_n23_07 net_n47_945_n23_07 2.9626e-16
Cw170 net_n46_285_n23_07 x1_d_p1 2.396e-16
Cw171 net_n47_945_n23_07 net_n49_605_n23_07 2.9626e-16
Cw172 net_n47_945_n23_07 x1_d_p1 1.7627e-16
Cw173 net_n48_775_n49_19 vl 3.2675e-16
Cw174 net_n48_775_n49_19 x1_d_p1 3.1844e-16
Cw175 net_n49_605_n23_07 x1_d_p1 9.2e-18
Cw176 net_n54_845_n23_07 net_n56_505_n23_07 2.9626e-16
Cw177 net_n54_845_n23_07 x1_d_p0 9.2e-18
Cw178 net_n55_675_n49_19 vl 2.059e-17
Cw179 net_n55_675_n49_19 x1_d_p0 3.1844e-16
Cw180 net_n56_505_n23_07 net_n58_165_n23_07 2.9626e-16
Cw181 net_n56_505_n23_07 x1_d_p0 1.7414e-16
Cw182 net_n58_165_n23_07 net_n59_825_n23_07 2.9626e-16
Cw183 net_n58_165_n23_07 x1_d_p0 1.7414e-16
Cw184 net_n58_995_n49_19 vl 3.2675e-16
Cw185 net_n58_995_n49_19 x1_d_p0 3.1844e-16
Cw186 net_n59_825_n23_07 x1_d_p0 9.2e-18
Cw187 top_n top_p 2.2141e-16
Cw188 top_n x1_d_n0 4.1806e-15
Cw189 top_n x1_d_n1 8.80212e-15
Cw190 top_n x1_d_n2 1.66554e-14
Cw191 top_n x1_d_n3 3.57546e-14
Cw192 top_p x1_d_p0 4.1806e-15
Cw193 top_p x1_d_p1 8.80212e-15
Cw194 top_p x1_d_p2 1.66554e-14
Cw195 top_p x1_d_p3 3.57546e-14
Cw196 vl x1_d_n0 3.667e-17
Cw197 vl x1_d_n1 4.111e-17
Cw198 vl x1_d_n2 4.111e-17
Cw199 vl x1_d_n3 3.64e-17
Cw200 vl x1_d_p0 3.667e-17
Cw201 vl x1_d_p1 4.111e-17
Cw202 vl x1_d_p2 4.111e-17
Cw203 vl x1_d_p3 3.64e-17
Cw204 x1_d_n0 x1_d_n1 3.5168e-15
Cw205 x1_d_n0 x1_d_n2 1.52298e-15
Cw206 x1_d_n0 x1_d_n3 1.26242e-15
Cw207 x1_d_n1 x1_d_n2 3.48782e-15
Cw208 x1_d_n1 x1_d_n3 6.53422e-15
Cw209 x1_d_n2 x1_d_n3 1.97951e-14
Cw210 x1_d_n2 x1_d_p3 3.19e-18
Cw211 x1_d_n3 x1_d_p2 3.19e-18
Cw212 x1_d_n3 x1_d_p3 1.06684e-15
Cw213 x1_d_p0 x1_d_p1 3.5168e-15
Cw214 x1_d_p0 x1_d_p2 1.52298e-15
Cw215 x1_d_p0 x1_d_p3 1.26242e-15
Cw216 x1_d_p1 x1_d_p2 3.48782e-15
Cw217 x1_d_p1 x1_d_p3 6.53422e-15
Cw218 x1_d_p2 x1_d_p3 1.97951e-14
.ends tilco_mimbank_vco
