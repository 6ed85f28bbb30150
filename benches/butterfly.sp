Butterfly curves of sram_bitcell, hold and read, for the static noise margins
.option gmin=1e-15 abstol=1e-15
.csparam supply = {vdd}

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* HALVES
* One cell per curve. Its storage node is forced from the swept source through a 0 V source, so the
* other node follows the half that this node drives. Hold has the word line low, read has it high,
* and both keep the bit lines at the supply.
Vsweep force 0 0
Xhold_q vdd vdd vss vdd vss sram_bitcell
Vhold_q xhold_q.q force 0
Xhold_qb vdd vdd vss vdd vss sram_bitcell
Vhold_qb xhold_qb.qb force 0
Xread_q vdd vdd vdd vdd vss sram_bitcell
Vread_q xread_q.q force 0
Xread_qb vdd vdd vdd vdd vss sram_bitcell
Vread_qb xread_qb.qb force 0

.control
* The deck writes the four curves. python -m aralia.margins butterfly reads them and prints the figures.
let supply_v = supply
print supply_v
set wr_singlescale
set wr_vecnames
dc vsweep 0 $&supply 1m
wrdata hold_q.txt v(xhold_q.qb)
wrdata hold_qb.txt v(xhold_qb.q)
wrdata read_q.txt v(xread_q.qb)
wrdata read_qb.txt v(xread_qb.q)
.endc
.end
