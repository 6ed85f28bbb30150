event inverter threshold and 100 pA spike time, tt 27 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option gmin=1e-15 abstol=1e-15 itl1=20000 itl4=200
.include pixels.cir

* SUPPLIES
Vgen2 vdd_gen2 0 1.8
Vgen1 vdd_gen1 0 1.8
Vperiphery periphery 0 1.8

* BUS PULL-UPS
Rrow_gen2 periphery rowreqb_gen2 100k
Rcolumn_gen2 periphery colreqb_gen2 100k
Rrow_gen1 periphery rowreqb_gen1 100k
Rcolumn_gen1 periphery colreqb_gen1 100k

* RESET FOR 1 US
Vrst rst 0 pulse(1.8 0 1u 1n 1n 1 2)
Vrstb rstb 0 pulse(0 1.8 1u 1n 1n 1 2)
Vrowack rowack 0 0
Vrowackb rowackb 0 1.8

* PIXELS
Xgen2 vdd_gen2 0 rst rstb rowack rowackb rowreqb_gen2 colreqb_gen2 tfs_pixel
Xgen1 vdd_gen1 0 rst rstb rowack rowackb rowreqb_gen1 colreqb_gen1 tfs_pixel_gen1

* PHOTOCURRENT
Iphoto_gen2 xgen2.n 0 100p
Iphoto_gen1 xgen1.n 0 100p

* FORCED N FOR THE THRESHOLD
Vforce force 0 0
Rforce force force_n 1
Sforce force_n xgen2.n hold 0 switch_model off
Vhold hold 0 0
.model switch_model sw vt=0.9 vh=0.01 ron=1 roff=1e15

.nodeset v(xgen2.pc)=0 v(xgen2.vp)=1.8 v(xgen1.s)=0 v(xgen1.sb)=1.8

.control

* SPIKE
tran 10n 3m
meas tran t_rst_fall when v(rst)=0.9 fall=1
meas tran t_x_gen2 when v(xgen2.x)=0.9 rise=1
meas tran t_x_gen1 when v(xgen1.x)=0.9 rise=1
meas tran v_n_reset_gen2 find v(xgen2.n) at=0.99u
meas tran v_n_reset_gen1 find v(xgen1.n) at=0.99u
let t_spike_gen2_us = (t_x_gen2 - t_rst_fall)*1e6
let t_spike_gen1_us = (t_x_gen1 - t_rst_fall)*1e6
echo "v_n_reset_gen2 = $&v_n_reset_gen2"
echo "v_n_reset_gen1 = $&v_n_reset_gen1"
echo "t_spike_gen2_us = $&t_spike_gen2_us"
echo "t_spike_gen1_us = $&t_spike_gen1_us"

* THRESHOLD
alter vhold 1.8
alter vrst 0
alter vrstb 1.8
alter iphoto_gen2 0
dc vforce 0 1.8 1m
meas dc v_threshold when v(xgen2.x)=0.9 fall=1
meas dc v_vp find v(xgen2.vp) when v(xgen2.x)=0.9 fall=1
meas dc i_crossing_ua find i(vgen2) when v(xgen2.x)=0.9 fall=1
echo "v_threshold = $&v_threshold"
echo "v_vp_at_threshold = $&v_vp"

.endc
.end
