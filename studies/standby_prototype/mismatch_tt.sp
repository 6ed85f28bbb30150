standby ratio over 40 mismatch samples, tt 27 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27
.option gmin=1e-17 abstol=1e-18 itl1=20000
.include pixels.cir
.include standby_circuit.cir

.control
let sample = 1
let worst = 1e9
while sample le 40
  set seed_text = "$&sample"
  setseed $seed_text
  mc_source
  op
  let state_ok = (v(xgen2.pc) gt 0.9*1.8) and (v(xgen2.vp) lt 0.1) and (v(xgen1.s) gt 0.9*1.8) and (v(xgen1.n) gt 0.95*1.8) and (v(xgen1.x) lt 0.1)
  let i_gen2_pa = -i(vgen2)*1e12
  let i_gen1_pa = -i(vgen1)*1e12
  let ratio = state_ok * i_gen1_pa / i_gen2_pa
  echo "sample $seed_text state_ok $&state_ok i_gen2_pa $&i_gen2_pa i_gen1_pa $&i_gen1_pa ratio $&ratio"
  set ratio_text = "$&ratio"
  setplot const
  if $ratio_text lt worst
    let worst = $ratio_text
  end
  let sample = sample + 1
end
echo "worst_ratio = $&worst"
.endc
.end
