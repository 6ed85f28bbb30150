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
