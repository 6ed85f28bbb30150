Dark standby current of tfs_pixel and of its self-reset reference tfs_pixel_gen1
* Gear integration as in every transient bench of the pixel (tfs_pixel design note, Simulation set-up).
* itl1 keeps the operating points on their nodesets: with the default limit ngspice falls back to
* gmin stepping, which ignores them and can land gen1's latch in its metastable point.
.option method=gear gmin=1e-16 abstol=1e-16 itl1=20000

.include $ROOT/benches/standby.cir

.control
* FLASH, HANDSHAKE AND 1 MS OF DARK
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
let handshake_ok = (gen2_acknowledge gt 0) and (gen2_release gt gen2_acknowledge) and (gen1_acknowledge gt 0) and (gen1_release gt gen1_acknowledge)

* STATE AT THE END OF THE DARK
let tran_gen2_pc_v = v(xgen2.pc)[last]
let tran_gen2_vp_v = v(xgen2.vp)[last]
let tran_gen1_s_v = v(xgen1.s)[last]
let tran_gen1_n_v = v(xgen1.n)[last]
let tran_gen1_x_v = v(xgen1.x)[last]
let tran_gen2 = (tran_gen2_pc_v gt 0.9 * supply_v) and (tran_gen2_vp_v lt 0.1)
let tran_gen1 = (tran_gen1_s_v gt 0.9 * supply_v) and (tran_gen1_n_v gt 0.95 * supply_v) and (tran_gen1_x_v lt 0.1)
let tran_bus = (v(rowack_gen2)[last] lt 0.1) and (v(rowack_gen1)[last] lt 0.1) and (v(rowreqb_gen2)[last] gt 0.9 * supply_v) and (v(colreqb_gen2)[last] gt 0.9 * supply_v) and (v(rowreqb_gen1)[last] gt 0.9 * supply_v) and (v(colreqb_gen1)[last] gt 0.9 * supply_v)
let tran_state_ok = tran_gen2 and tran_gen1 and tran_bus

* Printed beside the figures and gating nothing: at SS -40 C the transient's current still falls
* for milliseconds in a correct pixel (design review, H3).
meas tran tran_gen2_a avg i(vgen2) from=1.0m to=1.1m
meas tran tran_gen1_a avg i(vgen1) from=1.0m to=1.1m
let tran_gen2_pa = -tran_gen2_a * 1e12
let tran_gen1_pa = -tran_gen1_a * 1e12

* OPERATING POINT IN THE SAME STATE
op
let supply_v = v(vdd_gen2)
let op_gen2_pc_v = v(xgen2.pc)
let op_gen2_vp_v = v(xgen2.vp)
let op_gen1_s_v = v(xgen1.s)
let op_gen1_n_v = v(xgen1.n)
let op_gen1_x_v = v(xgen1.x)
let op_gen2 = (op_gen2_pc_v gt 0.9 * supply_v) and (op_gen2_vp_v lt 0.1)
let op_gen1 = (op_gen1_s_v gt 0.9 * supply_v) and (op_gen1_n_v gt 0.95 * supply_v) and (op_gen1_x_v lt 0.1)
let op_bus = (v(rowack_gen2) lt 0.1) and (v(rowack_gen1) lt 0.1) and (v(rowreqb_gen2) gt 0.9 * supply_v) and (v(colreqb_gen2) gt 0.9 * supply_v) and (v(rowreqb_gen1) gt 0.9 * supply_v) and (v(colreqb_gen1) gt 0.9 * supply_v)
let op_state_ok = op_gen2 and op_gen1 and op_bus
let op_gen2_pa = -i(vgen2) * 1e12
let op_gen1_pa = -i(vgen1) * 1e12

* HOLD FOR 10 MS
* The stimulus is frozen in standby and the transient starts from the operating point. The mean
* current over 0.5 ms to 1.5 ms and over 9 ms to 10 ms must agree within 5 % (design review, R1).
* Single points carry a floor of about 1 fA at SS -40 C, so the samples are means over 1 ms.
alter @vrst[pwl] = [ 0 0 10m 0 ]
alter @vrstb[pwl] = [ 0 $&supply_v 10m $&supply_v ]
alter @vframe[pwl] = [ 0 0 10m 0 ]
alter @vpace[pulse] = [ 0 1 20m 5n 5n 5n 20n 1 ]
tran 10u 10m 0 50u
let hold_gen2_early_a = -1
let hold_gen2_late_a = 1
let hold_gen1_early_a = -1
let hold_gen1_late_a = 1
meas tran hold_gen2_early_a avg i(vgen2) from=0.5m to=1.5m
meas tran hold_gen2_late_a avg i(vgen2) from=9m to=10m
meas tran hold_gen1_early_a avg i(vgen1) from=0.5m to=1.5m
meas tran hold_gen1_late_a avg i(vgen1) from=9m to=10m
let hold_gen2_shift = abs(hold_gen2_late_a / hold_gen2_early_a - 1)
let hold_gen1_shift = abs(hold_gen1_late_a / hold_gen1_early_a - 1)
let hold_ok = (hold_gen2_shift lt 0.05) and (hold_gen1_shift lt 0.05)

* TOLERANCES TEN TIMES LOWER
option gmin=1e-17 abstol=1e-17
op
let supply_v = v(vdd_gen2)
let low_gen2_pa = -i(vgen2) * 1e12
let low_gen1_pa = -i(vgen1) * 1e12
let low_state_ok = (v(xgen2.pc) gt 0.9 * supply_v) and (v(xgen2.vp) lt 0.1) and (v(xgen1.s) gt 0.9 * supply_v) and (v(xgen1.n) gt 0.95 * supply_v) and (v(xgen1.x) lt 0.1)
let tolerance_gen2_shift = abs(low_gen2_pa / op1.op_gen2_pa - 1)
let tolerance_gen1_shift = abs(low_gen1_pa / op1.op_gen1_pa - 1)
let tolerance_shift = tolerance_gen2_shift
if tolerance_gen1_shift > tolerance_gen2_shift
  let tolerance_shift = tolerance_gen1_shift
end
let tolerance_shift = tolerance_shift + (1 - low_state_ok)

* FIGURES
* Each analysis has its own plot: tran1, op1, tran2 and op2 in this order.
let state_ok = tran1.handshake_ok and tran1.tran_state_ok and op1.op_state_ok and tran2.hold_ok
let i_gen2_pa = op1.op_gen2_pa
let i_gen1_pa = op1.op_gen1_pa
let ratio = state_ok * i_gen1_pa / i_gen2_pa
print tran1.tran_gen2_pc_v tran1.tran_gen2_vp_v tran1.tran_gen1_s_v tran1.tran_gen1_n_v tran1.tran_gen1_x_v tran1.tran_state_ok
print op1.op_gen2_pc_v op1.op_gen2_vp_v op1.op_gen1_s_v op1.op_gen1_n_v op1.op_gen1_x_v op1.op_state_ok
print tran1.tran_gen2_pa tran1.tran_gen1_pa tran2.hold_gen2_shift tran2.hold_gen1_shift low_gen2_pa low_gen1_pa
print tolerance_gen2_shift tolerance_gen1_shift tolerance_shift
print i_gen2_pa i_gen1_pa state_ok ratio
.endc
.end
