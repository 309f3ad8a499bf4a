* linear stand-in for an isolated mode switch, for benches/ron.tcl: each
* device has 2 ohm from drain to source while its gate is above 0.9 V, fixed
* capacitances, and its gate and p-well fed through 100 kohm
.subckt modesw_iso_linear d_p s_p d_n s_n vg vb w b
xp d_p s_p gp bp w modesw_iso_device
xn d_n s_n gn bn w modesw_iso_device
rgp vg gp 100k
rgn vg gn 100k
rbp vb bp 100k
rbn vb bn 100k
.ends modesw_iso_linear

.subckt modesw_iso_device d s g pw w
cds d s 100f
cgd d g 400f
cgs g s 600f
cdb d pw 800f
csb s pw 1000f
cwell pw w 100f
ron d x 2
sx x s g 0 modesw_iso_switch
.model modesw_iso_switch sw vt=0.9 vh=0 ron=1e-6 roff=1e15
.ends modesw_iso_device
