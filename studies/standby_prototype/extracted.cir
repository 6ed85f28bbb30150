* SUPPLIES
Vgen2 vdd_gen2 0 1.8
Vperiphery periphery 0 1.8

* BUS PULL-UPS
Rrow periphery rowreqb 100k
Rcolumn periphery colreqb 100k

* ROW CONTROLS IN STANDBY
Vrst rst 0 0
Vrstb rstb 0 1.8
Vrowack rowack 0 0
Vrowackb rowackb 0 1.8

* EXTRACTED PIXEL
.include $NETLIST
Xgen2 vdd_gen2 0 rst rstb rowack rowackb rowreqb colreqb tfs_pixel
.nodeset v(xgen2.pc)=1.8 v(xgen2.vp)=0 v(xgen2.n)=0 v(xgen2.x)=0

.control
op
let i_gen2_pa = -i(Vgen2) * 1e12
print i_gen2_pa v(xgen2.pc) v(xgen2.vp) v(xgen2.n) v(xgen2.x)

* TOLERANCE CHECK
option gmin=1e-17 abstol=1e-18
op
let i_gen2_tight_pa = -i(Vgen2) * 1e12
let gmin_shift_gen2 = abs(i_gen2_tight_pa / op1.i_gen2_pa - 1)
print i_gen2_tight_pa gmin_shift_gen2 v(xgen2.pc) v(xgen2.vp)
.endc
