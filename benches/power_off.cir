* SUPPLIES
* The bus pull-ups hang on their own supply, so VDD carries only the pixel's current.
Vdd vdd 0 {vdd}
Vperiphery periphery 0 {vdd}

* PIXEL
Xdut vdd 0 rst rstb rowack rowackb rowreqb colreqb tfs_pixel

* START IN STANDBY
* The previous frame left PC set and N discharged, the case in which the pixel requests during reset.
.nodeset v(xdut.pc)={vdd} v(xdut.vp)=0 v(xdut.n)=0 v(xdut.x)=0
.nodeset v(request)=0 v(release)=0 v(seen)=0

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

* ROW BUS
Rrow periphery rowreqb 20k
Crow rowreqb 0 50f

* COLUMN BUS AND BUFFER
* The buffer sees the bus below VDD/2 and, about 7 ns later, closes a 2 kohm restore switch
* until the bus is back above 0.95 VDD.
Ccolumn colreqb 0 200f
Rkeep periphery colreqb 1meg
Bseen seen_raw 0 V = (v(colreqb) < {vdd/2} || (v(seen) > {vdd/2} && v(colreqb) < {0.95*vdd})) ? {vdd} : 0
Rseen seen_raw seen 1k
Cseen seen 0 {7n/0.693/1k}
Srestore periphery colreqb seen 0 restore_switch
.model restore_switch sw vt={vdd/2} vh=0.01 ron=2k roff=1e15

* ROW AER
* Each flag is a set-only latch, a B-source fed back through 1 ps. The flags stay clear and ROWACK
* low until the frame starts, so a request made during reset is dropped (row AER rule of the design
* note). ROWACK rises 1 ns after the request, stays high 200 ns and falls once the column is restored.
Brequest request_raw 0 V = (v(frame) > {vdd/2} && (v(rowreqb) < {vdd/2} || v(request) > {vdd/2})) ? {vdd} : 0
Rrequest request_raw request 1k
Crequest request 0 1f
Bgrant grant_raw 0 V = v(request)
Rgrant grant_raw grant 1k
Cgrant grant 0 {1n/0.693/1k}
Bhold hold_raw 0 V = v(request)
Rhold hold_raw hold 1k
Chold hold 0 {200n/0.693/1k}
Brelease release_raw 0 V = (v(frame) > {vdd/2} && ((v(hold) > {vdd/2} && v(colreqb) > {0.9*vdd}) || v(release) > {vdd/2})) ? {vdd} : 0
Rrelease release_raw release 1k
Crelease release 0 1f
Back rowack_drive 0 V = (v(grant) > {vdd/2} && v(release) < {vdd/2}) ? {vdd} : 0
Backb rowackb_drive 0 V = (v(grant) > {vdd/2} && v(release) < {vdd/2}) ? 0 : {vdd}
Rack rowack_drive rowack 200
Rackb rowackb_drive rowackb 200
Cack rowack 0 100f
Cackb rowackb 0 100f
