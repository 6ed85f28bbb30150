Pattern test of ts_sram8x8, every word written and read back in five patterns
.csparam supply = {vdd}
* KLU factors the extracted array about ten times faster than the default sparse solver.
.option klu

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* PERIPHERY AND SOURCES
* Precharge, write drivers, sense latches and word-line drivers are the library's own transistors, and the
* sources, their edges and pulse widths come from python -m aralia.pattern bench (make netlists).
.include $ROOT/build/spice/ts_sram_pattern.cir

* ARRAY
Xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 vdd vss ts_sram8x8

.control
* The deck writes each column's latch, bit-line split and write data, the sense and write enables and the word
* selects on the source grid. python -m aralia.pattern decode checks the selects, the enables and the data against
* its schedule, reads every word back against what was written and prints the figures.
let supply_v = supply
print supply_v
tran $&pattern_step $&pattern_stop 0 500p
linearize v(so0) v(sob0) v(so1) v(sob1) v(so2) v(sob2) v(so3) v(sob3) v(so4) v(sob4) v(so5) v(sob5) v(so6) v(sob6) v(so7) v(sob7)
+ v(bl0) v(blb0) v(bl1) v(blb1) v(bl2) v(blb2) v(bl3) v(blb3) v(bl4) v(blb4) v(bl5) v(blb5) v(bl6) v(blb6) v(bl7) v(blb7)
+ v(sae) v(wlin0) v(wlin1) v(wlin2) v(wlin3) v(wlin4) v(wlin5) v(wlin6) v(wlin7)
+ v(we) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
let latch0 = v(so0) - v(sob0)
let latch1 = v(so1) - v(sob1)
let latch2 = v(so2) - v(sob2)
let latch3 = v(so3) - v(sob3)
let latch4 = v(so4) - v(sob4)
let latch5 = v(so5) - v(sob5)
let latch6 = v(so6) - v(sob6)
let latch7 = v(so7) - v(sob7)
let split0 = v(bl0) - v(blb0)
let split1 = v(bl1) - v(blb1)
let split2 = v(bl2) - v(blb2)
let split3 = v(bl3) - v(blb3)
let split4 = v(bl4) - v(blb4)
let split5 = v(bl5) - v(blb5)
let split6 = v(bl6) - v(blb6)
let split7 = v(bl7) - v(blb7)
let sense_enable = v(sae)
let word_select0 = v(wlin0)
let word_select1 = v(wlin1)
let word_select2 = v(wlin2)
let word_select3 = v(wlin3)
let word_select4 = v(wlin4)
let word_select5 = v(wlin5)
let word_select6 = v(wlin6)
let word_select7 = v(wlin7)
let write_enable = v(we)
let write_data0 = v(d0)
let write_data1 = v(d1)
let write_data2 = v(d2)
let write_data3 = v(d3)
let write_data4 = v(d4)
let write_data5 = v(d5)
let write_data6 = v(d6)
let write_data7 = v(d7)
set wr_singlescale
set wr_vecnames
wrdata pattern.txt latch0 latch1 latch2 latch3 latch4 latch5 latch6 latch7 split0 split1 split2 split3 split4 split5 split6 split7
+ sense_enable word_select0 word_select1 word_select2 word_select3 word_select4 word_select5 word_select6 word_select7
+ write_enable write_data0 write_data1 write_data2 write_data3 write_data4 write_data5 write_data6 write_data7
.endc
.end
