power-off transient of tfs_pixel from standby through reset, a flash and the row handshake
* Gear integration, because trapezoidal integration rings on the stiff wire segments of the
* R/C extraction and leaves PC and VP with microvolt to millivolt errors. See the tfs_pixel design note.
.option method=gear gmin=1e-16 abstol=1e-16

.include $ROOT/benches/power_off.cir

.control
* RESET
* The first run ends as RST falls. A pixel that kept its fired state through RST has N near 0 V,
* where the flash drives the photodiode into forward bias and ngspice stops, so the frame is run
* only when VP came up during reset. Otherwise the failing values below stand.
tran 1n 1.1u
let supply_v = v(vdd)[0]
let half = supply_v / 2

* REQUEST DURING RESET
* Printed for the design note. The row AER drops it, and -1 means there was none.
let t_reset_request = -1
let t_reset_release = -1
meas tran t_reset_request when v(rowreqb)=$&half fall=1 from=100n to=1.1u
meas tran t_reset_release when v(rowreqb)=$&half rise=1 from=100n to=1.1u
meas tran reset_rowreqb_min_v min v(rowreqb) from=100n to=1.1u

* STATE WHEN RST FALLS
meas tran reset_pc_v find v(xdut.pc) at=1.1u
meas tran reset_vp_v find v(xdut.vp) at=1.1u
meas tran reset_n_v find v(xdut.n) at=1.1u
meas tran reset_rowreqb_v find v(rowreqb) at=1.1u
meas tran reset_colreqb_v find v(colreqb) at=1.1u

print supply_v t_reset_request t_reset_release

* FRAME
* Each run is a plot of its own, so the frame's run sets its own levels.
set frame = 0
if reset_vp_v > half
  set frame = 1
  tran 1n 4.5u
  let supply_v = v(vdd)[0]
  let half = supply_v / 2
end

* HANDSHAKE
* t_request is the AER's latch, which may set on a Newton iterate while ROWREQB is still above
* VDD/2. Missing crossings keep the value -1, which the state check reads as a failure.
let t_request = -1
let t_acknowledge = -1
let t_release = -1
let after_pc_v = 0
let after_vp_v = supply_v
let after_rowreqb_min_v = 0
if $frame
  meas tran t_request when v(request)=$&half rise=1
  meas tran t_acknowledge when v(rowack)=$&half rise=1
  meas tran t_release when v(rowack)=$&half fall=1
end

* STATE 1 US AFTER ROWACK FALLS
* Failing values stand until the measures replace them.
if t_release > 0
  let t_check = t_release + 1u
  meas tran after_pc_v find v(xdut.pc) at=$&t_check
  meas tran after_vp_v find v(xdut.vp) at=$&t_check
  meas tran after_rowreqb_min_v min v(rowreqb) from=$&t_release to=$&t_check
end
print t_request t_acknowledge t_release after_pc_v after_vp_v after_rowreqb_min_v
.endc
.end
