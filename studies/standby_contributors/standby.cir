* SUPPLIES
Vgen2 vdd_gen2 0 1.8
Vgen1 vdd_gen1 0 1.8
Vperiphery periphery 0 1.8

* BUS PULL-UPS
Rrow_gen2 periphery rowreqb_gen2 100k
Rcolumn_gen2 periphery colreqb_gen2 100k
Rrow_gen1 periphery rowreqb_gen1 100k
Rcolumn_gen1 periphery colreqb_gen1 100k

* ROW CONTROLS IN STANDBY
Vrst rst 0 0
Vrstb rstb 0 1.8
Vrowack rowack 0 0
Vrowackb rowackb 0 1.8

* PIXELS
Xgen2 vdd_gen2 0 rst rstb rowack rowackb rowreqb_gen2 colreqb_gen2 tfs_pixel
Xgen1 vdd_gen1 0 rst rstb rowack rowackb rowreqb_gen1 colreqb_gen1 tfs_pixel_gen1

* Both latches are bistable at the operating point, so the nodesets pick the
* standby branch and the state check confirms it.
.nodeset v(xgen2.pc)=1.8 v(xgen2.vp)=0 v(xgen2.n)=0 v(xgen2.x)=0
.nodeset v(xgen1.s)=1.8 v(xgen1.sb)=0 v(xgen1.n)=1.8 v(xgen1.x)=0
