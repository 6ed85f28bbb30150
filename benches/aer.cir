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
* buffer and their figures. A bench sets nodesets of 0 V on the instance's buffer.seen and sag nodes.
.subckt two_row_column_buffer colreqb periphery
Xbuffer colreqb periphery column_buffer
Bsag sag_raw 0 V = (v(colreqb) < {0.9*vdd} || (v(sag) > {vdd/2} && v(colreqb) < {0.95*vdd})) ? {vdd} : 0
Rsag sag_raw sag 1k
Csag sag 0 {20n/0.693/1k}
Ssag periphery colreqb sag 0 sag_switch
.model sag_switch sw vt={vdd/2} vh=0.01 ron=2k roff=1e15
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

* rows
Xrow1 frame rowreqb1 first1 free colreqb_a colreqb_b rowack1 rowackb1 grant1 release1 two_row_aer_row
+ release_delay={release_delay}
Xrow2 frame rowreqb2 first2 free colreqb_a colreqb_b rowack2 rowackb2 grant2 release2 two_row_aer_row
+ release_delay={release_delay}
.ends

* ONE ROW OF THE TWO-ROW AER
.subckt two_row_aer_row frame rowreqb first free colreqb_a colreqb_b rowack rowackb grant release release_delay=2n
Bgrant grant_raw 0 V = (v(frame) > {vdd/2} && ((v(release) < {vdd/2} && (v(grant) > {vdd/2}
+ || (v(rowreqb) < {vdd/2} && v(free) > {vdd/2} && v(first) > {vdd/2})))
+ || (v(release) > {vdd/2} && v(grant) > {vdd/2} && v(rowack) > {0.1*vdd}))) ? {vdd} : 0
Rgrant grant_raw grant 1k
Cgrant grant 0 1f
Brelease release_raw 0 V = (v(grant) > {vdd/2} && (v(release) > {vdd/2}
+ || (v(hold) > {vdd/2} && v(colreqb_a) > {0.9*vdd} && v(colreqb_b) > {0.9*vdd}))) ? {vdd} : 0
Rrelease release_raw release 1k
Crelease release 0 1f
Braise raise_raw 0 V = v(grant)
Rraise raise_raw raise 1k
Craise raise 0 {1n/0.693/1k}
Blower lower_raw 0 V = v(release)
Rlower lower_raw lower 1k
Clower lower 0 {release_delay/0.693/1k}
Bhold hold_raw 0 V = v(grant)
Rhold hold_raw hold 1k
Chold hold 0 {200n/0.693/1k}
Bclear hold 0 I = v(grant) < {vdd/2} ? v(hold) / 10 : 0
Back rowack_drive 0 V = (v(grant) > {vdd/2} && v(raise) > {vdd/2} && v(lower) < {vdd/2}) ? {vdd} : 0
Backb rowackb_drive 0 V = (v(grant) > {vdd/2} && v(raise) > {vdd/2} && v(lower) < {vdd/2}) ? 0 : {vdd}
Rack rowack_drive rowack 200
Rackb rowackb_drive rowackb 200
Cack rowack 0 100f
Cackb rowackb 0 100f
.ends
