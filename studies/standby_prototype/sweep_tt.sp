standby size sweep of tfs_pixel and tfs_pixel_gen1, tt 27 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option gmin=1e-16 abstol=1e-17 itl1=1000
.include pixels.cir
.include standby_circuit.cir

* ngspice expands alterparam lines of an included control block before the
* loop variables exist, so the sweep loop stays in this file.
.control
set corner = "tt 27 C"
* CASES
compose l_inv_p_case values 0.15 0.5 1 1 1 1 1 1 1 1 0.15
compose w_gate_case values 0.6 0.6 0.84 0.6 0.6 0.6 0.6 0.6 0.6 0.6 0.84
compose l_gate_case values 3.5 3.5 0.5 2 3 3.5 3.5 3.5 3.5 3.5 0.5
compose l_clear_case values 5 5 5 5 5 1 2 3 5 8 0.5
compose l_keep_n_case values 5 5 5 5 5 1 2 3 5 8 1
compose l_enable_case values 5 5 5 5 5 1 2 3 5 8 1

let row = 0
while row lt length(l_inv_p_case)
  let setting = l_inv_p_case[row]
  set text = "$&setting"
  alterparam l_inv_p = $text
  let setting = w_gate_case[row]
  set text = "$&setting"
  alterparam w_gate = $text
  let setting = l_gate_case[row]
  set text = "$&setting"
  alterparam l_gate = $text
  let setting = l_clear_case[row]
  set text = "$&setting"
  alterparam l_clear = $text
  let setting = l_keep_n_case[row]
  set text = "$&setting"
  alterparam l_keep_n = $text
  let setting = l_enable_case[row]
  set text = "$&setting"
  alterparam l_enable = $text
  reset
  option gmin=1e-16 abstol=1e-17 itl1=1000
  op
  let state_ok = (v(xgen2.pc) gt 0.9*1.8) and (v(xgen2.vp) lt 0.1) and (v(xgen1.s) gt 0.9*1.8) and (v(xgen1.n) gt 0.95*1.8) and (v(xgen1.x) lt 0.1)
  let i_gen2_pa = -i(vgen2)*1e12
  let i_gen1_pa = -i(vgen1)*1e12
  let ratio = state_ok * i_gen1_pa / i_gen2_pa
  let m6_body = v.xgen1.vm6_body#branch * 1e12
  let m1b_body = v.xgen2.vm1b_body#branch * 1e12
  let m16_source = v.xgen2.vm16_source#branch * 1e12
  let case_l_inv_p = l_inv_p_case[row]
  let case_w_gate = w_gate_case[row]
  let case_l_gate = l_gate_case[row]
  let case_l_clear = l_clear_case[row]
  let case_l_keep_n = l_keep_n_case[row]
  let case_l_enable = l_enable_case[row]
  echo "$corner l_inv_p $&case_l_inv_p gate $&case_w_gate/$&case_l_gate clear $&case_l_clear keep_n $&case_l_keep_n enable $&case_l_enable state_ok $&state_ok i_gen2_pa $&i_gen2_pa i_gen1_pa $&i_gen1_pa ratio $&ratio m1b_body $&m1b_body m16_source $&m16_source m6_body $&m6_body"
  setplot const
  let row = row + 1
end
.endc
.end
