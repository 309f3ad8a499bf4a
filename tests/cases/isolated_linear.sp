* linear stand-ins for benches/isolated.tcl, included in place of the header
* a finger: fixed capacitances, and 500 ohm from drain to source while the
* gate is above 0.9 V, in series with a switch because a switch ignores m
.subckt isolated_device d g s b
cgd d g 200f
cgs g s 300f
cdb d b 400f
csb s b 500f
cds d s 100f
rds d s 1meg
ron d x 500
sx x s g 0 isolated_switch
.model isolated_switch sw vt=0.9 vh=0 ron=1e-6 roff=1e15
.ends isolated_device

* the p-well junction, 1 fF per um2
.subckt isolated_well a c area=1 perim=1
cw a c {area * 1e-15}
.ends isolated_well

* a resistor segment of 1 kohm per um of l, 1 aF per um of w at each end
.subckt isolated_resistor r0 r1 b w=1 l=1
r1 r0 r1 {l * 1e3}
c0 r0 b {w * 1e-18}
c1 r1 b {w * 1e-18}
.ends isolated_resistor

.param vdd=1.8
