two-row handshake with pixel 1b firing across the fall of ROWACK1, fixed AER, tt 27 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option gmin=1e-14 abstol=1e-13 itl1=20000 itl4=200 method=gear
.param t_fire_b = 1.104u
.param fixed_rule = 1
.param request_delay = 1n
.param release_delay = 2n
.include ../standby_prototype/pixels.cir
.include array.cir

* ROWACK2 rises once ROWACK1 has fallen and both columns are restored.
* Pixel 1b's X rises a few ns after its photocurrent step, and ROWACK1 falls
* near 1.121 us, so the sweep moves X across that edge. The AER commits
* to lowering ROWACK1 2 ns or 5 ns before the edge.
.control
compose fire_times values 1.104u 1.112u 1.113u 1.1134u 1.1136u 1.1138u 1.114u 1.1145u 1.115u 1.116u 1.118u 1.120u 1.122u 1.124u
foreach delay 2n 5n
alterparam release_delay = $delay
let run = 0
while run lt length(fire_times)
  let setting = fire_times[run]
  set text = "$&setting"
  alterparam t_fire_b = $text
  reset
  tran 0.5n 1.6u
  meas tran t_ack1_fall when v(rowack1)=0.9 fall=1
  meas tran t_ack2_rise when v(rowack2)=0.9 rise=1
  meas tran t_x1b when v(xpixel_1b.x)=0.9 rise=1
  meas tran colreqb_b_at_ack2 find v(colreqb_b) when v(rowack2)=0.9 rise=1
  meas tran colreqb_b_min min v(colreqb_b) from=1.105u to=1.59u
  meas tran pc_1b find v(xpixel_1b.pc) at=1.59u
  meas tran pc_2b find v(xpixel_2b.pc) at=1.59u
  meas tran rowreqb1_end find v(rowreqb1) at=1.59u
  let x_minus_fall_ns = (t_x1b - t_ack1_fall)*1e9
  let ack2_after_fall_ns = (t_ack2_rise - t_ack1_fall)*1e9
  let lost_2b = pc_2b gt 1.62
  let off_1b = pc_1b gt 1.62
  echo "rule fixed release_delay $delay x1b_minus_ack1_fall_ns $&x_minus_fall_ns ack2_after_ack1_fall_ns $&ack2_after_fall_ns colreqb_b_at_ack2 $&colreqb_b_at_ack2 colreqb_b_min $&colreqb_b_min pc_1b $&pc_1b pc_2b $&pc_2b pixel_1b_off $&off_1b pixel_2b_lost $&lost_2b rowreqb1_end $&rowreqb1_end"
  setplot const
  let run = run + 1
end
end
.endc
.end
