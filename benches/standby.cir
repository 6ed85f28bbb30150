* SUPPLIES
* Each pixel has its own supply and the bus pull-ups hang on a third, so each pixel's
* figure is the current of its own VDD pin.
Vgen2 vdd_gen2 0 {vdd}
Vgen1 vdd_gen1 0 {vdd}
Vperiphery periphery 0 {vdd}

* PIXELS
* Each pixel sits in its own row and column, with its own AER.
Xgen2 vdd_gen2 0 rst rstb rowack_gen2 rowackb_gen2 rowreqb_gen2 colreqb_gen2 tfs_pixel
Xgen1 vdd_gen1 0 rst rstb rowack_gen1 rowackb_gen1 rowreqb_gen1 colreqb_gen1 tfs_pixel_gen1

* STANDBY STATE
* The previous frame left both pixels fired and powered off. The operating points after the
* transient start from the same nodesets, and the state check reads the same state in both.
.nodeset v(xgen2.pc)={vdd} v(xgen2.vp)=0 v(xgen2.n)=0 v(xgen2.x)=0
.nodeset v(xgen1.s)={vdd} v(xgen1.sb)=0 v(xgen1.n)={vdd} v(xgen1.x)=0
.nodeset v(request_gen2)=0 v(xaer_gen2.release)=0 v(xcolumn_gen2.seen)=0
.nodeset v(request_gen1)=0 v(xaer_gen1.release)=0 v(xcolumn_gen1.seen)=0

* GLOBAL RESET FROM 100 NS TO 1.1 US
Vrst rst_drive 0 pwl(0 0 100n 0 101n {vdd} 1.1u {vdd} 1.101u 0)
Vrstb rstb_drive 0 pwl(0 {vdd} 100n {vdd} 101n 0 1.1u 0 1.101u {vdd})
Rrst rst_drive rst 200
Rrstb rstb_drive rstb 200
Crst rst 0 100f
Crstb rstb 0 100f

* STEP PACER
* Corners every 5 ns from 1 us to 5 us keep the time step short through the flash and the
* handshake. Gear otherwise steps across the flash in one go, the 200 ns hold of the AER settles
* inside one step, and ROWACK never rises. The dark after it runs with steps of up to 10 us.
Vpace pace 0 pulse(0 1 1u 5n 5n 5n 20n 200)
Rpace pace 0 1meg

* FRAME
Vframe frame 0 pwl(0 0 1.1u 0 1.101u {vdd})

* FLASH
* 100 nA into each photodiode from the fall of RST until its row request is latched
Bflash_gen2 xgen2.n 0 I = (v(frame) > {vdd/2} && v(request_gen2) < {vdd/2}) ? 100n : 0
Bflash_gen1 xgen1.n 0 I = (v(frame) > {vdd/2} && v(request_gen1) < {vdd/2}) ? 100n : 0

* ROWS AND COLUMNS
Crow_gen2 rowreqb_gen2 0 50f
Ccolumn_gen2 colreqb_gen2 0 200f
Xcolumn_gen2 colreqb_gen2 periphery column_buffer
Xaer_gen2 frame rowreqb_gen2 colreqb_gen2 rowack_gen2 rowackb_gen2 request_gen2 periphery row_aer
Crow_gen1 rowreqb_gen1 0 50f
Ccolumn_gen1 colreqb_gen1 0 200f
Xcolumn_gen1 colreqb_gen1 periphery column_buffer
Xaer_gen1 frame rowreqb_gen1 colreqb_gen1 rowack_gen1 rowackb_gen1 request_gen1 periphery row_aer

.include $ROOT/benches/aer.cir
