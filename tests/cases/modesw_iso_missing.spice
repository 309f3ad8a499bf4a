* an isolated mode switch whose .subckt has lost the port vb
.subckt modesw_iso_missing d_p s_p d_n s_n vg w b
rdp d_p s_p 2
rdn d_n s_n 2
rg vg 0 100k
rw w 0 100k
rb b 0 1
.ends modesw_iso_missing
