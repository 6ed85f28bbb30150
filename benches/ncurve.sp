N-curve and write trip of sram_bitcell, with a transient write on each side of the trip
.option gmin=1e-15 abstol=1e-15
.csparam supply = {vdd}

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* N-CURVE
* Read condition. Q is forced from the swept source, and the source's current is the N-curve.
Vsweep force 0 0
Xread vdd vdd vdd vdd vss sram_bitcell
Vread xread.q force 0

* WRITE TRIP AND TRANSIENT WRITE
* One cell for both, so that the transient sees the trip of its own mismatch sample. In the DC sweep the
* word line is high, BLB at the supply and Q holds a one while BL comes down from the supply. In the
* transient BL sits at its level from the start, the word line opens for 200 ns and Q is read 100 ns after
* it closes.
Vbl bl 0 {vdd}
Vwl wl 0 dc {vdd} pwl(0 0 10n 0 10.1n {vdd} 210n {vdd} 210.1n 0)
Xwrite bl vdd wl vdd vss sram_bitcell
.nodeset v(xwrite.q)={vdd} v(xwrite.qb)=0
.ic v(xwrite.q)={vdd} v(xwrite.qb)=0

.control
* The deck writes the N-curve and the write sweep. python -m aralia.margins ncurve reads them and prints
* the figures. The deck prints the transient check.
let supply_v = supply
let half = supply / 2
set half = $&half
print supply_v
set wr_singlescale
set wr_vecnames

dc vsweep 0 $&supply 1m
let current = -i(vread)
wrdata ncurve.txt current

dc vbl $&supply 0 -1m
wrdata write.txt v(xwrite.q)
let bl_trip = -1
meas dc bl_trip find v(bl) when v(xwrite.q)=$&half fall=1
print bl_trip

* A missing trip leaves both levels at the supply, so the check fails. Each analysis makes a new
* plot, so the levels travel as shell variables.
let below = supply
let above = supply
if bl_trip > 0
  let below = bl_trip - 0.02
  let above = bl_trip + 0.02
end
set below = $&below
set above = $&above
alter vbl dc = $below
tran 0.1n 310n
meas tran q_below_v find v(xwrite.q) at=310n
set q_below = $&q_below_v
alter vbl dc = $above
tran 0.1n 310n
meas tran q_above_v find v(xwrite.q) at=310n
let write_check = 0
if ($q_below < $half) & (q_above_v > $half)
  let write_check = 1
end
print write_check
.endc
.end
