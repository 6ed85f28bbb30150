Dark standby current of tfs_pixel and of its self-reset reference tfs_pixel_gen1
* Gear integration as in every transient bench of the pixel (tfs_pixel design note, Simulation set-up).
* itl1 keeps the operating points on their nodesets: with the default limit ngspice falls back to
* gmin stepping, which ignores them and can land gen1's latch in its metastable point.
.option method=gear gmin=1e-16 abstol=1e-16 itl1=20000

.include $ROOT/benches/standby.cir

.control
* The deck prints raw readings. python -m aralia.state standby checks them and prints the figures.

* FLASH, HANDSHAKE AND 1.1 MS OF DARK
tran 1n 1.1m 0 10u
let supply_v = v(vdd_gen2)[0]
let half = supply_v / 2
let last = length(time) - 1

* Missing crossings keep the value -1, which the state check reads as a failure.
let gen2_acknowledge = -1
let gen2_release = -1
let gen1_acknowledge = -1
let gen1_release = -1
meas tran gen2_acknowledge when v(rowack_gen2)=$&half rise=1
meas tran gen2_release when v(rowack_gen2)=$&half fall=1
meas tran gen1_acknowledge when v(rowack_gen1)=$&half rise=1
meas tran gen1_release when v(rowack_gen1)=$&half fall=1

* STATE AT THE END OF THE DARK
let tran_gen2_pc_v = v(xgen2.pc)[last]
let tran_gen2_vp_v = v(xgen2.vp)[last]
let tran_gen1_s_v = v(xgen1.s)[last]
let tran_gen1_n_v = v(xgen1.n)[last]
let tran_gen1_x_v = v(xgen1.x)[last]
let tran_gen2_rowack_v = v(rowack_gen2)[last]
let tran_gen2_rowreqb_v = v(rowreqb_gen2)[last]
let tran_gen2_colreqb_v = v(colreqb_gen2)[last]
let tran_gen1_rowack_v = v(rowack_gen1)[last]
let tran_gen1_rowreqb_v = v(rowreqb_gen1)[last]
let tran_gen1_colreqb_v = v(colreqb_gen1)[last]

* Printed beside the figures and gating nothing: at SS -40 C the transient's current still falls
* for milliseconds in a correct pixel (design review, H3).
meas tran tran_gen2_a avg i(vgen2) from=1.0m to=1.1m
meas tran tran_gen1_a avg i(vgen1) from=1.0m to=1.1m
let tran_gen2_pa = -tran_gen2_a * 1e12
let tran_gen1_pa = -tran_gen1_a * 1e12
print supply_v gen2_acknowledge gen2_release gen1_acknowledge gen1_release
print tran_gen2_pc_v tran_gen2_vp_v tran_gen1_s_v tran_gen1_n_v tran_gen1_x_v
print tran_gen2_rowack_v tran_gen2_rowreqb_v tran_gen2_colreqb_v tran_gen1_rowack_v tran_gen1_rowreqb_v tran_gen1_colreqb_v
print tran_gen2_pa tran_gen1_pa

* OPERATING POINT IN THE SAME STATE
op
let op_gen2_pc_v = v(xgen2.pc)
let op_gen2_vp_v = v(xgen2.vp)
let op_gen1_s_v = v(xgen1.s)
let op_gen1_n_v = v(xgen1.n)
let op_gen1_x_v = v(xgen1.x)
let op_gen2_rowack_v = v(rowack_gen2)
let op_gen2_rowreqb_v = v(rowreqb_gen2)
let op_gen2_colreqb_v = v(colreqb_gen2)
let op_gen1_rowack_v = v(rowack_gen1)
let op_gen1_rowreqb_v = v(rowreqb_gen1)
let op_gen1_colreqb_v = v(colreqb_gen1)
let op_gen2_pa = -i(vgen2) * 1e12
let op_gen1_pa = -i(vgen1) * 1e12
let supply_v = v(vdd_gen2)
print op_gen2_pc_v op_gen2_vp_v op_gen1_s_v op_gen1_n_v op_gen1_x_v
print op_gen2_rowack_v op_gen2_rowreqb_v op_gen2_colreqb_v op_gen1_rowack_v op_gen1_rowreqb_v op_gen1_colreqb_v
print op_gen2_pa op_gen1_pa

* HOLD FOR 10 MS
* The stimulus is frozen in standby and the transient starts from the operating point. The mean
* currents over 0.5 ms to 1.5 ms and over 9 ms to 10 ms are the two samples of design review R1.
* Single points carry a floor of about 1 fA at SS -40 C, so the samples are means over 1 ms.
alter @vrst[pwl] = [ 0 0 10m 0 ]
alter @vrstb[pwl] = [ 0 $&supply_v 10m $&supply_v ]
alter @vframe[pwl] = [ 0 0 10m 0 ]
alter @vpace[pulse] = [ 0 1 20m 5n 5n 5n 20n 1 ]
tran 10u 10m 0 50u
let hold_gen2_early_a = 0
let hold_gen2_late_a = 0
let hold_gen1_early_a = 0
let hold_gen1_late_a = 0
meas tran hold_gen2_early_a avg i(vgen2) from=0.5m to=1.5m
meas tran hold_gen2_late_a avg i(vgen2) from=9m to=10m
meas tran hold_gen1_early_a avg i(vgen1) from=0.5m to=1.5m
meas tran hold_gen1_late_a avg i(vgen1) from=9m to=10m
let hold_gen2_early_pa = -hold_gen2_early_a * 1e12
let hold_gen2_late_pa = -hold_gen2_late_a * 1e12
let hold_gen1_early_pa = -hold_gen1_early_a * 1e12
let hold_gen1_late_pa = -hold_gen1_late_a * 1e12
print hold_gen2_early_pa hold_gen2_late_pa hold_gen1_early_pa hold_gen1_late_pa

* TOLERANCES TEN TIMES LOWER
option gmin=1e-17 abstol=1e-17
op
let low_gen2_pc_v = v(xgen2.pc)
let low_gen2_vp_v = v(xgen2.vp)
let low_gen1_s_v = v(xgen1.s)
let low_gen1_n_v = v(xgen1.n)
let low_gen1_x_v = v(xgen1.x)
let low_gen2_rowack_v = v(rowack_gen2)
let low_gen2_rowreqb_v = v(rowreqb_gen2)
let low_gen2_colreqb_v = v(colreqb_gen2)
let low_gen1_rowack_v = v(rowack_gen1)
let low_gen1_rowreqb_v = v(rowreqb_gen1)
let low_gen1_colreqb_v = v(colreqb_gen1)
let low_gen2_pa = -i(vgen2) * 1e12
let low_gen1_pa = -i(vgen1) * 1e12
print low_gen2_pc_v low_gen2_vp_v low_gen1_s_v low_gen1_n_v low_gen1_x_v
print low_gen2_rowack_v low_gen2_rowreqb_v low_gen2_colreqb_v low_gen1_rowack_v low_gen1_rowreqb_v low_gen1_colreqb_v
print low_gen2_pa low_gen1_pa
.endc
.end
