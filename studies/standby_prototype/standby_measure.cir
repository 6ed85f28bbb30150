.control

* STATE
op
let state_gen2 = (v(xgen2.pc) gt 0.9*1.8) and (v(xgen2.vp) lt 0.1) and (v(xgen2.n) lt 0.1) and (v(xgen2.x) lt 0.1)
let state_gen1 = (v(xgen1.s) gt 0.9*1.8) and (v(xgen1.n) gt 0.95*1.8) and (v(xgen1.x) lt 0.1)
let state_bus = (v(rowack) lt 0.1) and (v(rowreqb_gen2) gt 1.7) and (v(colreqb_gen2) gt 1.7) and (v(rowreqb_gen1) gt 1.7) and (v(colreqb_gen1) gt 1.7)
let state_ok = state_gen2 and state_gen1 and state_bus
foreach node pc vp n x g1 c2 k1
  let value = v(xgen2.$node)
  echo "gen2.v_$node = $&value"
end
foreach node s sb n x g1 e f
  let value = v(xgen1.$node)
  echo "gen1.v_$node = $&value"
end

* FIGURES
let i_gen2_pa = -i(vgen2)*1e12
let i_gen1_pa = -i(vgen1)*1e12
let ratio = state_ok * i_gen1_pa / i_gen2_pa
echo "corner = $corner"
echo "state_ok = $&state_ok"
echo "i_gen2_pa = $&i_gen2_pa"
echo "i_gen1_pa = $&i_gen1_pa"
echo "ratio = $&ratio"

* CONTRIBUTIONS
foreach device m1a_source m1a_body m1b_body m13_body m14_source m14_body m16_source m16_body
  let value = v.xgen2.v{$device}#branch * 1e12
  echo "gen2.from_vdd.$device = $&value"
end
foreach device d1 m4 m7 m12 m15b m17b m18 m5 m10
  let value = -v.xgen2.v{$device}#branch * 1e12
  echo "gen2.to_vss.$device = $&value"
end
foreach device m2_source m2_body m6_source m6_body m13_body m14_source m14_body m16_source m16_body m19_source m19_body m21a_source m21a_body m21b_body
  let value = v.xgen1.v{$device}#branch * 1e12
  echo "gen1.from_vdd.$device = $&value"
end
foreach device d1 m4b m7 m12 m15b m17b m22 m5 m10
  let value = -v.xgen1.v{$device}#branch * 1e12
  echo "gen1.to_vss.$device = $&value"
end

* GMIN CHECK
option gmin=$gmin_tight abstol=$abstol_tight itl1=20000
op
let state_tight = (v(xgen2.pc) gt 0.9*1.8) and (v(xgen2.vp) lt 0.1) and (v(xgen1.s) gt 0.9*1.8) and (v(xgen1.n) gt 0.95*1.8) and (v(xgen1.x) lt 0.1)
let shift_gen2 = abs(-i(vgen2)*1e12 / op1.i_gen2_pa - 1)
let shift_gen1 = abs(-i(vgen1)*1e12 / op1.i_gen1_pa - 1)
let i_gen2_tight_pa = -i(vgen2)*1e12
let i_gen1_tight_pa = -i(vgen1)*1e12
echo "gmin_tight = $gmin_tight"
echo "state_ok_tight = $&state_tight"
echo "i_gen2_tight_pa = $&i_gen2_tight_pa"
echo "i_gen1_tight_pa = $&i_gen1_tight_pa"
echo "gmin_shift_gen2 = $&shift_gen2"
echo "gmin_shift_gen1 = $&shift_gen1"

.endc
