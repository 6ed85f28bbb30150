latch set by M13 and M14 and clear by RST, ss -40 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.option gmin=1e-14 abstol=1e-13 itl1=20000 itl4=200 method=gear
.include pixels.cir

* SUPPLIES
Vgen2 vdd_gen2 0 1.8
Vgen1 vdd_gen1 0 1.8
Vperiphery periphery 0 1.8

* ROW REQUEST PULL-UPS
Rrow_gen2 periphery rowreqb_gen2 100k
Rrow_gen1 periphery rowreqb_gen1 100k

* COLUMN BUSES
* The weak resistor keeps a released column high. The column buffer restore
* is a strong switch closed for 20 ns, 50 ns after ROWACK rises.
Ccolumn_gen2 colreqb_gen2 0 200f
Ccolumn_gen1 colreqb_gen1 0 200f
Rcolumn_gen2 periphery colreqb_gen2 1meg
Rcolumn_gen1 periphery colreqb_gen1 1meg
Srestore_gen2 periphery colreqb_gen2 restore 0 restore_switch
Srestore_gen1 periphery colreqb_gen1 restore 0 restore_switch
.model restore_switch sw vt=0.9 vh=0.01 ron=1k roff=1e15

* STIMULUS
* RST for 1 us, ROWACK at 40 us after both pixels have fired at 10 nA,
* ROWACK low at 40.2 us, second RST from 42 us to 43 us.
Vrst rst 0 pwl(0 1.8 1u 1.8 1.001u 0 42u 0 42.001u 1.8 43u 1.8 43.001u 0)
Vrstb rstb 0 pwl(0 0 1u 0 1.001u 1.8 42u 1.8 42.001u 0 43u 0 43.001u 1.8)
Vrowack rowack 0 pwl(0 0 40u 0 40.0001u 1.8 40.2u 1.8 40.2001u 0)
Vrowackb rowackb 0 pwl(0 1.8 40u 1.8 40.0001u 0 40.2u 0 40.2001u 1.8)
Vrestore restore 0 pwl(0 0 40.05u 0 40.0501u 1.8 40.07u 1.8 40.0701u 0)

* PIXELS
Xgen2 vdd_gen2 0 rst rstb rowack rowackb rowreqb_gen2 colreqb_gen2 tfs_pixel
Xgen1 vdd_gen1 0 rst rstb rowack rowackb rowreqb_gen1 colreqb_gen1 tfs_pixel_gen1
Iphoto_gen2 xgen2.n 0 10n
Iphoto_gen1 xgen1.n 0 10n

.control
tran 10n 45u
meas tran t_ack when v(rowack)=0.9 rise=1
meas tran t_pc_gen2 when v(xgen2.pc)=1.62 rise=1
meas tran t_s_gen1 when v(xgen1.s)=1.62 rise=1
meas tran v_rowreqb_gen2_before find v(rowreqb_gen2) at=39.9u
meas tran v_rowreqb_gen1_before find v(rowreqb_gen1) at=39.9u
meas tran v_colreqb_gen2_min min v(colreqb_gen2) from=40u to=40.05u
meas tran v_pc_gen2_held find v(xgen2.pc) at=41.2u
meas tran v_vp_gen2_held find v(xgen2.vp) at=41.2u
meas tran v_rowreqb_gen2_held min v(rowreqb_gen2) from=40.2u to=41.2u
meas tran v_s_gen1_held find v(xgen1.s) at=41.2u
meas tran v_n_gen1_held find v(xgen1.n) at=41.2u
meas tran v_x_gen1_held find v(xgen1.x) at=41.2u
meas tran v_pc_gen2_cleared find v(xgen2.pc) at=42.99u
meas tran v_vp_gen2_cleared find v(xgen2.vp) at=42.99u
meas tran v_s_gen1_cleared find v(xgen1.s) at=42.99u
let t_set_gen2_ns = (t_pc_gen2 - t_ack)*1e9
let t_set_gen1_ns = (t_s_gen1 - t_ack)*1e9
echo "t_set_gen2_ns = $&t_set_gen2_ns"
echo "t_set_gen1_ns = $&t_set_gen1_ns"
.endc
.end
