* SUPPLIES
Vpixel vdd 0 1.8
Vperiphery periphery 0 1.8

* GLOBAL RESET FOR 1 US
Vrst rst 0 pwl(0 1.8 1u 1.8 1.001u 0)
Vrstb rstb 0 pwl(0 0 1u 0 1.001u 1.8)

* ARRAY
Xpixel_1a vdd 0 rst rstb rowack1 rowackb1 rowreqb1 colreqb_a tfs_pixel
Xpixel_1b vdd 0 rst rstb rowack1 rowackb1 rowreqb1 colreqb_b tfs_pixel
Xpixel_2a vdd 0 rst rstb rowack2 rowackb2 rowreqb2 colreqb_a tfs_pixel
Xpixel_2b vdd 0 rst rstb rowack2 rowackb2 rowreqb2 colreqb_b tfs_pixel

* PHOTOCURRENT
* 20 uA fires a pixel a few ns after its step. Pixel 2b stays dark.
Iphoto_1a xpixel_1a.n 0 pwl(0 0 1.1u 0 1.101u 20u)
Iphoto_2a xpixel_2a.n 0 pwl(0 0 1.1u 0 1.101u 20u)
Iphoto_1b xpixel_1b.n 0 pwl(0 0 {t_fire_b} 0 {t_fire_b + 1n} 20u)

* ROW BUSES
Rrow1 periphery rowreqb1 20k
Rrow2 periphery rowreqb2 20k
Crow1 rowreqb1 0 50f
Crow2 rowreqb2 0 50f

* COLUMN BUSES
* A column buffer sees its bus low, waits about 7 ns and closes its restore
* switch until the bus is back above 1.7 V. The 1 Mohm keeper holds a
* released bus.
Ccolumn_a colreqb_a 0 200f
Ccolumn_b colreqb_b 0 200f
Rkeep_a periphery colreqb_a 1meg
Rkeep_b periphery colreqb_b 1meg
Bseen_a seen_a_raw 0 V = (v(colreqb_a) < 0.9 || (v(restore_a) > 0.9 && v(colreqb_a) < 1.7)) ? 1.8 : 0
Bseen_b seen_b_raw 0 V = (v(colreqb_b) < 0.9 || (v(restore_b) > 0.9 && v(colreqb_b) < 1.7)) ? 1.8 : 0
Rseen_a seen_a_raw restore_a 1k
Rseen_b seen_b_raw restore_b 1k
Cseen_a restore_a 0 10p
Cseen_b restore_b 0 10p
Srestore_a periphery colreqb_a restore_a 0 restore_switch
Srestore_b periphery colreqb_b restore_b 0 restore_switch
.model restore_switch sw vt=0.9 vh=0.01 ron=2k roff=1e15

* ROW AER
* Each flag below is a set-only latch, cleared by RST, a B-source fed back through 1 ps, so
* that the model serves row 1 once and then row 2 once. A decision is latched
* before its delay, so a committed edge cannot be withdrawn.
Bflag_request1 request1_raw 0 V = (v(rst) < 0.9 && (v(rowreqb1) < 0.9 || v(request1) > 0.9)) ? 1.8 : 0
Bflag_seen1 seen1_raw 0 V = (v(rst) < 0.9 && ((v(rowack1) > 0.9 && (v(colreqb_a) < 0.9 || v(colreqb_b) < 0.9)) || v(seen1) > 0.9)) ? 1.8 : 0
Bflag_release1 release1_raw 0 V = (v(rst) < 0.9 && ((v(seen1) > 0.9 && v(colreqb_a) > 1.62 && v(colreqb_b) > 1.62) || v(release1) > 0.9)) ? 1.8 : 0
Bflag_request2 request2_raw 0 V = (v(rst) < 0.9 && ((v(rowreqb2) < 0.9 && v(release1) > 0.9 && v(rowack1) < 0.9 && ({fixed_rule} < 0.5 || (v(colreqb_a) > 1.62 && v(colreqb_b) > 1.62))) || v(request2) > 0.9)) ? 1.8 : 0
Bflag_seen2 seen2_raw 0 V = (v(rst) < 0.9 && ((v(rowack2) > 0.9 && (v(colreqb_a) < 0.9 || v(colreqb_b) < 0.9)) || v(seen2) > 0.9)) ? 1.8 : 0
Bflag_release2 release2_raw 0 V = (v(rst) < 0.9 && ((v(seen2) > 0.9 && v(colreqb_a) > 1.62 && v(colreqb_b) > 1.62) || v(release2) > 0.9)) ? 1.8 : 0
Rflag_request1 request1_raw request1 1k
Cflag_request1 request1 0 1f
Rflag_seen1 seen1_raw seen1 1k
Cflag_seen1 seen1 0 1f
Rflag_release1 release1_raw release1 1k
Cflag_release1 release1 0 1f
Rflag_request2 request2_raw request2 1k
Cflag_request2 request2 0 1f
Rflag_seen2 seen2_raw seen2 1k
Cflag_seen2 seen2 0 1f
Rflag_release2 release2_raw release2 1k
Cflag_release2 release2 0 1f

* ROW ACKNOWLEDGE DELAYS
* Each delay is an RC with tau = delay / ln 2 read at VDD/2, after the latch,
* so a committed edge cannot be withdrawn.
Rdelay_request1 request1 request1_rc 1k
Cdelay_request1 request1_rc 0 {request_delay / 0.693 / 1k}
Rdelay_release1 release1 release1_rc 1k
Cdelay_release1 release1_rc 0 {release_delay / 0.693 / 1k}
Rdelay_request2 request2 request2_rc 1k
Cdelay_request2 request2_rc 0 {request_delay / 0.693 / 1k}
Rdelay_release2 release2 release2_rc 1k
Cdelay_release2 release2_rc 0 {release_delay / 0.693 / 1k}
Back1 rowack1_drive 0 V = (v(request1_rc) > 0.9 && v(release1_rc) < 0.9) ? 1.8 : 0
Back2 rowack2_drive 0 V = (v(request2_rc) > 0.9 && v(release2_rc) < 0.9) ? 1.8 : 0
Rack1 rowack1_drive rowack1 100
Cack1 rowack1 0 1p
Rack2 rowack2_drive rowack2 100
Cack2 rowack2 0 1p
Backb1 rowackb1 0 V = 1.8 - v(rowack1)
Backb2 rowackb2 0 V = 1.8 - v(rowack2)
