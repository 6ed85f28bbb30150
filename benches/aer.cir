* ROW AER
* Each flag is a set-only latch, a B-source fed back through 1 ps. The flags stay clear and ROWACK
* low until the frame starts, so a request made during reset is dropped (row AER rule of the design
* note). ROWACK rises 1 ns after the request, stays high 200 ns and falls once the column is restored.
* The request flag is a port, so that a bench can stop its light on it. The flags are bistable, so a
* bench sets nodesets of 0 V on the request port and on the instance's release node.
.subckt row_aer frame rowreqb colreqb rowack rowackb request periphery
Rrow periphery rowreqb 20k

* flags and delays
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

* acknowledge drivers
Back rowack_drive 0 V = (v(grant) > {vdd/2} && v(release) < {vdd/2}) ? {vdd} : 0
Backb rowackb_drive 0 V = (v(grant) > {vdd/2} && v(release) < {vdd/2}) ? 0 : {vdd}
Rack rowack_drive rowack 200
Rackb rowackb_drive rowackb 200
Cack rowack 0 100f
Cackb rowackb 0 100f
.ends

* COLUMN BUFFER
* The buffer sees the bus below VDD/2 and, about 7 ns later, closes a 2 kohm restore switch
* until the bus is back above 0.95 VDD. A bench sets a nodeset of 0 V on the instance's seen node.
.subckt column_buffer colreqb periphery
Rkeep periphery colreqb 1meg
Bseen seen_raw 0 V = (v(colreqb) < {vdd/2} || (v(seen) > {vdd/2} && v(colreqb) < {0.95*vdd})) ? {vdd} : 0
Rseen seen_raw seen 1k
Cseen seen 0 {7n/0.693/1k}
Srestore periphery colreqb seen 0 restore_switch
.model restore_switch sw vt={vdd/2} vh=0.01 ron=2k roff=1e15
.ends

* TWO-ROW COLUMN BUFFER
* The column buffer above, and a second restore switch that closes about 20 ns after the bus sags
* below 0.9 VDD, so that a column that only sagged does not hold the next acknowledge (row AER rule
* of the design note). In a plain handshake the bus spends about 9 ns below 0.9 VDD, too short for
* that path. With one pixel a column cannot sag alone, so the single-row benches keep the plain
* buffer and their figures. A bench sets nodesets of 0 V on the seen and sag nodes.
.subckt two_row_column_buffer colreqb periphery
Rkeep periphery colreqb 1meg
Bseen seen_raw 0 V = (v(colreqb) < {vdd/2} || (v(seen) > {vdd/2} && v(colreqb) < {0.95*vdd})) ? {vdd} : 0
Rseen seen_raw seen 1k
Cseen seen 0 {7n/0.693/1k}
Srestore periphery colreqb seen 0 sag_restore_switch
Bsag sag_raw 0 V = (v(colreqb) < {0.9*vdd} || (v(sag) > {vdd/2} && v(colreqb) < {0.95*vdd})) ? {vdd} : 0
Rsag sag_raw sag 1k
Csag sag 0 {20n/0.693/1k}
Ssag periphery colreqb sag 0 sag_restore_switch
.model sag_restore_switch sw vt={vdd/2} vh=0.01 ron=2k roff=1e15
.ends

* TWO-ROW AER
* Two rows and two columns under the row AER rule. A row is granted only while both ROWACK are below
* 0.1 VDD, both columns are above 0.9 VDD and the other row has neither grant nor release set.
* ROWACK rises 1 ns after the grant and stays high at least 200 ns. Once both columns are above
* 0.9 VDD the AER decides to release, and ROWACK falls release_delay later, 2 ns in the second
* review's first case. The grant and the release clear once ROWACK is below 0.1 VDD. When both
* rows request, the row not served last wins, so a pixel that requests its row again waits behind
* the other row. A bench sets nodesets of 0 V on the grant and release nodes of both rows and of
* the supply voltage on the last node, so that row 1 goes first.
.subckt two_row_aer frame rowreqb1 rowreqb2 colreqb_a colreqb_b rowack1 rowackb1 rowack2 rowackb2 periphery release_delay=2n
Rrow1 periphery rowreqb1 20k
Rrow2 periphery rowreqb2 20k

* grant conditions
Bfree free 0 V = (v(rowack1) < {0.1*vdd} && v(rowack2) < {0.1*vdd} && v(colreqb_a) > {0.9*vdd} && v(colreqb_b) > {0.9*vdd}
+ && v(grant1) < {vdd/2} && v(release1) < {vdd/2} && v(grant2) < {vdd/2} && v(release2) < {vdd/2}) ? {vdd} : 0
Bfirst1 first1 0 V = (v(rowreqb2) > {vdd/2} || v(last) > {vdd/2}) ? {vdd} : 0
Bfirst2 first2 0 V = (v(rowreqb1) > {vdd/2} || v(last) < {vdd/2}) ? {vdd} : 0
Blast last_raw 0 V = (v(grant2) > {vdd/2} || (v(grant1) < {vdd/2} && v(last) > {vdd/2})) ? {vdd} : 0
Rlast last_raw last 1k
Clast last 0 1f

* row 1
Bgrant1 grant1_raw 0 V = (v(frame) > {vdd/2} && ((v(release1) < {vdd/2} && (v(grant1) > {vdd/2}
+ || (v(rowreqb1) < {vdd/2} && v(free) > {vdd/2} && v(first1) > {vdd/2})))
+ || (v(release1) > {vdd/2} && v(grant1) > {vdd/2} && v(rowack1) > {0.1*vdd}))) ? {vdd} : 0
Rgrant1 grant1_raw grant1 1k
Cgrant1 grant1 0 1f
Brelease1 release1_raw 0 V = (v(grant1) > {vdd/2} && (v(release1) > {vdd/2}
+ || (v(hold1) > {vdd/2} && v(colreqb_a) > {0.9*vdd} && v(colreqb_b) > {0.9*vdd}))) ? {vdd} : 0
Rrelease1 release1_raw release1 1k
Crelease1 release1 0 1f
Braise1 raise1_raw 0 V = v(grant1)
Rraise1 raise1_raw raise1 1k
Craise1 raise1 0 {1n/0.693/1k}
Blower1 lower1_raw 0 V = v(release1)
Rlower1 lower1_raw lower1 1k
Clower1 lower1 0 {release_delay/0.693/1k}
Bhold1 hold1_raw 0 V = v(grant1)
Rhold1 hold1_raw hold1 1k
Chold1 hold1 0 {200n/0.693/1k}
Bclear1 hold1 0 I = v(grant1) < {vdd/2} ? v(hold1) / 10 : 0
Back1 rowack1_drive 0 V = (v(grant1) > {vdd/2} && v(raise1) > {vdd/2} && v(lower1) < {vdd/2}) ? {vdd} : 0
Backb1 rowackb1_drive 0 V = (v(grant1) > {vdd/2} && v(raise1) > {vdd/2} && v(lower1) < {vdd/2}) ? 0 : {vdd}
Rack1 rowack1_drive rowack1 200
Rackb1 rowackb1_drive rowackb1 200
Cack1 rowack1 0 100f
Cackb1 rowackb1 0 100f

* row 2
Bgrant2 grant2_raw 0 V = (v(frame) > {vdd/2} && ((v(release2) < {vdd/2} && (v(grant2) > {vdd/2}
+ || (v(rowreqb2) < {vdd/2} && v(free) > {vdd/2} && v(first2) > {vdd/2})))
+ || (v(release2) > {vdd/2} && v(grant2) > {vdd/2} && v(rowack2) > {0.1*vdd}))) ? {vdd} : 0
Rgrant2 grant2_raw grant2 1k
Cgrant2 grant2 0 1f
Brelease2 release2_raw 0 V = (v(grant2) > {vdd/2} && (v(release2) > {vdd/2}
+ || (v(hold2) > {vdd/2} && v(colreqb_a) > {0.9*vdd} && v(colreqb_b) > {0.9*vdd}))) ? {vdd} : 0
Rrelease2 release2_raw release2 1k
Crelease2 release2 0 1f
Braise2 raise2_raw 0 V = v(grant2)
Rraise2 raise2_raw raise2 1k
Craise2 raise2 0 {1n/0.693/1k}
Blower2 lower2_raw 0 V = v(release2)
Rlower2 lower2_raw lower2 1k
Clower2 lower2 0 {release_delay/0.693/1k}
Bhold2 hold2_raw 0 V = v(grant2)
Rhold2 hold2_raw hold2 1k
Chold2 hold2 0 {200n/0.693/1k}
Bclear2 hold2 0 I = v(grant2) < {vdd/2} ? v(hold2) / 10 : 0
Back2 rowack2_drive 0 V = (v(grant2) > {vdd/2} && v(raise2) > {vdd/2} && v(lower2) < {vdd/2}) ? {vdd} : 0
Backb2 rowackb2_drive 0 V = (v(grant2) > {vdd/2} && v(raise2) > {vdd/2} && v(lower2) < {vdd/2}) ? 0 : {vdd}
Rack2 rowack2_drive rowack2 200
Rackb2 rowackb2_drive rowackb2 200
Cack2 rowack2 0 100f
Cackb2 rowackb2 0 100f
.ends
