Butterfly curves of sram_bitcell, hold and read, for the static noise margins
.option gmin=1e-15 abstol=1e-15
.csparam supply = {vdd}

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* HALVES
* Hold has the word line low, read has it high, and both keep the bit lines at the supply. Each cell's
* storage nodes are pulled to the swept target through 1 kS that the control block switches on one node
* at a time, so both curves come from the halves of one cell, also under mismatch. The node then sits
* within 1 uV of the target.
Vtarget target 0 0
Vq_on q_on 0 0
Vqb_on qb_on 0 0
Xhold vdd vdd vss vdd vss sram_bitcell
Bhold_q xhold.q 0 I = 1000 * v(q_on) * (v(xhold.q) - v(target))
Bhold_qb xhold.qb 0 I = 1000 * v(qb_on) * (v(xhold.qb) - v(target))
Xread vdd vdd vdd vdd vss sram_bitcell
Bread_q xread.q 0 I = 1000 * v(q_on) * (v(xread.q) - v(target))
Bread_qb xread.qb 0 I = 1000 * v(qb_on) * (v(xread.qb) - v(target))

.control
* The deck writes the four curves. python -m aralia.margins butterfly reads them and prints the figures.
let supply_v = supply
print supply_v
set wr_singlescale
set wr_vecnames
alter vq_on dc = 1
dc vtarget 0 $&supply 1m
wrdata hold_q.txt v(xhold.qb)
wrdata read_q.txt v(xread.qb)
alter vq_on dc = 0
alter vqb_on dc = 1
dc vtarget 0 $&supply 1m
wrdata hold_qb.txt v(xhold.q)
wrdata read_qb.txt v(xread.q)
.endc
.end
