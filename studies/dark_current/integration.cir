* SUPPLIES
Vdd vdd 0 1.8
Vperiphery periphery 0 1.8

* BUS PULL-UPS
Rrow periphery rowreqb 100k
Rcolumn periphery colreqb 100k

* ROW CONTROLS WHILE INTEGRATING
Vrst rst 0 0
Vrstb rstb 0 1.8
Vrowack rowack 0 0
Vrowackb rowackb 0 1.8

* PIXEL
Xdut vdd 0 rst rstb rowack rowackb rowreqb colreqb tfs_pixel

* N FORCED
* The sweep walks N down from its reset level through the event threshold. Through an ideal source
* the feedback through M3 cannot pull N, so every point is the integrating state at that voltage.
Vforce xdut.n 0 dc 1.8 ac 1

* PC HELD LOW
* Where a sweep point falls back to gmin stepping, the nodesets no longer hold, and at SS -40 C the PC
* latch landed in standby. PC is held at 0 V through 1 ohm as in integration. No current of N flows there.
Rhold xdut.pc 0 1
.nodeset v(xdut.pc)=0 v(xdut.vp)=1.8 v(xdut.x)=0
