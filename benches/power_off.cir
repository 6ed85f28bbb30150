* SUPPLIES
* The bus pull-ups hang on their own supply, so VDD carries only the pixel's current.
Vdd vdd 0 {vdd}
Vperiphery periphery 0 {vdd}

* PIXEL
Xdut vdd 0 rst rstb rowack rowackb rowreqb colreqb tfs_pixel

* START IN STANDBY
* The previous frame left PC set and N discharged, the case in which the pixel requests during reset.
.nodeset v(xdut.pc)={vdd} v(xdut.vp)=0 v(xdut.n)=0 v(xdut.x)=0
.nodeset v(request)=0 v(xaer.release)=0 v(xcolumn.seen)=0

* GLOBAL RESET FROM 100 NS TO 1.1 US
Vrst rst_drive 0 pwl(0 0 100n 0 101n {vdd} 1.1u {vdd} 1.101u 0)
Vrstb rstb_drive 0 pwl(0 {vdd} 100n {vdd} 101n 0 1.1u 0 1.101u {vdd})
Rrst rst_drive rst 200
Rrstb rstb_drive rstb 200
Crst rst 0 100f
Crstb rstb 0 100f

* FRAME
* High once RST has fallen. The AER takes no request before it, and the flash starts with it.
Vframe frame 0 pwl(0 0 1.1u 0 1.101u {vdd})

* FLASH
* 100 nA from the fall of RST until the row request is latched
Bflash xdut.n 0 I = (v(frame) > {vdd/2} && v(request) < {vdd/2}) ? 100n : 0

* ROW AND COLUMN BUSES
Crow rowreqb 0 50f
Ccolumn colreqb 0 200f

* PERIPHERY
Xcolumn colreqb periphery column_buffer
Xaer frame rowreqb colreqb rowack rowackb request periphery row_aer
.include $ROOT/benches/aer.cir
