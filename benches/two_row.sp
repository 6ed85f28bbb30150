two rows and two columns of tfs_pixel, a late pixel of row 1 firing across the fall of ROWACK
* The bench reads voltages and times, no current, so abstol is 1e-14. With four pixels on one supply
* at 1e-16, the first 20 ns at SS -40 C took 5,588 time points, against 59 at 1e-14.
.option method=gear gmin=1e-16 abstol=1e-14
.csparam supply = {vdd}

* SUPPLIES
* The bus pull-ups hang on their own supply.
Vdd vdd 0 {vdd}
Vperiphery periphery 0 {vdd}

* PIXELS
* Pixel a of each row sits in column A, pixel b in column B. Row 2's pixel b stays dark.
X1a vdd 0 rst rstb rowack1 rowackb1 rowreqb1 colreqb_a tfs_pixel
X1b vdd 0 rst rstb rowack1 rowackb1 rowreqb1 colreqb_b tfs_pixel
X2a vdd 0 rst rstb rowack2 rowackb2 rowreqb2 colreqb_a tfs_pixel
X2b vdd 0 rst rstb rowack2 rowackb2 rowreqb2 colreqb_b tfs_pixel

* START IN STANDBY
.nodeset v(x1a.pc)={vdd} v(x1a.vp)=0 v(x1a.n)=0 v(x1a.x)=0
.nodeset v(x1b.pc)={vdd} v(x1b.vp)=0 v(x1b.n)=0 v(x1b.x)=0
.nodeset v(x2a.pc)={vdd} v(x2a.vp)=0 v(x2a.n)=0 v(x2a.x)=0
.nodeset v(x2b.pc)={vdd} v(x2b.vp)=0 v(x2b.n)=0 v(x2b.x)=0
.nodeset v(xaer.grant1)=0 v(xaer.release1)=0 v(xaer.grant2)=0 v(xaer.release2)=0 v(xaer.last)={vdd}
.nodeset v(xcolumn_a.xbuffer.seen)=0 v(xcolumn_b.xbuffer.seen)=0 v(xcolumn_a.sag)=0 v(xcolumn_b.sag)=0 v(fired_1a)=0 v(fired_1b)=0 v(fired_2a)=0

* GLOBAL RESET FROM 100 NS TO 1.1 US
Vrst rst_drive 0 pwl(0 0 100n 0 101n {vdd} 1.1u {vdd} 1.101u 0)
Vrstb rstb_drive 0 pwl(0 {vdd} 100n {vdd} 101n 0 1.1u 0 1.101u {vdd})
Rrst rst_drive rst 200
Rrstb rstb_drive rstb 200
Crst rst 0 100f
Crstb rstb 0 100f

* FRAME
Vframe frame 0 pwl(0 0 1.1u 0 1.101u {vdd})

* LIGHT
* Each lit pixel draws its photocurrent until its X has risen in the frame. Pixel 1a fires about
* 0.1 us after RST falls and is served first. Pixel 2a starts 50 ns later and waits for row 1.
* Pixel 1b takes 20 uA from the time that the control block sets, and fires a few ns later.
Vlight_2a light_2a 0 pwl(0 0 1.15u 0 1.151u {vdd})
Vlight_1b light_1b 0 pwl(0 0 1 0)
Bflash_1a x1a.n 0 I = (v(frame) > {vdd/2} && v(fired_1a) < {vdd/2}) ? 1u : 0
Bflash_2a x2a.n 0 I = (v(light_2a) > {vdd/2} && v(fired_2a) < {vdd/2}) ? 1u : 0
Bflash_1b x1b.n 0 I = (v(light_1b) > {vdd/2} && v(fired_1b) < {vdd/2}) ? 20u : 0
Bfired_1a fired_1a_raw 0 V = (v(frame) > {vdd/2} && (v(x1a.x) > {vdd/2} || v(fired_1a) > {vdd/2})) ? {vdd} : 0
Rfired_1a fired_1a_raw fired_1a 1k
Cfired_1a fired_1a 0 1f
Bfired_2a fired_2a_raw 0 V = (v(frame) > {vdd/2} && (v(x2a.x) > {vdd/2} || v(fired_2a) > {vdd/2})) ? {vdd} : 0
Rfired_2a fired_2a_raw fired_2a 1k
Cfired_2a fired_2a 0 1f
Bfired_1b fired_1b_raw 0 V = (v(frame) > {vdd/2} && (v(x1b.x) > {vdd/2} || v(fired_1b) > {vdd/2})) ? {vdd} : 0
Rfired_1b fired_1b_raw fired_1b 1k
Cfired_1b fired_1b 0 1f

* N CLAMPS
* As in the handshake bench, N is held above about -50 mV after power-off.
Bclamp_1a 0 x1a.n I = max(0, -0.05 - v(x1a.n)) / 500
Bclamp_1b 0 x1b.n I = max(0, -0.05 - v(x1b.n)) / 500
Bclamp_2a 0 x2a.n I = max(0, -0.05 - v(x2a.n)) / 500
Bclamp_2b 0 x2b.n I = max(0, -0.05 - v(x2b.n)) / 500

* ROW AND COLUMN BUSES
Crow1 rowreqb1 0 50f
Crow2 rowreqb2 0 50f
Ccolumn_a colreqb_a 0 200f
Ccolumn_b colreqb_b 0 200f

* PERIPHERY
* The control block sets the AER's release delay.
.param release_delay=2n
Xcolumn_a colreqb_a periphery two_row_column_buffer
Xcolumn_b colreqb_b periphery two_row_column_buffer
Xaer frame rowreqb1 rowreqb2 colreqb_a colreqb_b rowack1 rowackb1 rowack2 rowackb2 periphery two_row_aer
+ release_delay={release_delay}
.include $ROOT/benches/aer.cir

.control
* The deck writes each run's waveforms and prints where the steps were placed. python -m aralia.two_row
* reads both and prints the figures. Each tran starts a new plot, so values that cross runs are kept
* as variables.
set wr_singlescale
set wr_vecnames
let half = supply / 2
set half = $&half
let supply_v = supply
print supply_v

* RELEASE DELAYS
* The second review's study ran the AER with 2 ns and 5 ns from its decision to release to the fall
* of ROWACK. With 5 ns an AER that grants the next row without waiting for the columns powered off
* row 2's pixel b at every corner, and with 2 ns at none (study "Two-row rule", design review E4).
foreach delay 2n 5n
  alterparam release_delay = $delay
  reset
  if $delay eq 2n
    set offsets = ( -20n -4n -3n -2.5n -2n -1n 0 5n 20n )
  else
    set offsets = ( -6n -5.5n -5n -4.5n -4n -3n )
  end

  * REFERENCE
  * Pixel 1b is lit only at 2.2 us, after both rows were served. The run gives the fall of ROWACK1
  * without it, and the time that pixel 1b takes from the start of its light to its X rising.
  alter @vlight_1b[pwl] = [ 0 0 2.2u 0 2.201u $&supply ]
  tran 1n 2.6u
  let release_reference_{$delay} = -1
  let fired_reference_{$delay} = -1
  meas tran release_reference_{$delay} when v(rowack1)=$half fall=1
  meas tran fired_reference_{$delay} when v(x1b.x)=$half rise=1 td=2.2u
  wrdata two_row_{$delay}_reference.txt v(rst) v(rowack1) v(rowack2) v(colreqb_a) v(colreqb_b) v(xcolumn_a.xbuffer.seen) v(xcolumn_b.xbuffer.seen) v(x1b.x) v(x2b.pc) v(x2b.vp)
  let latency_{$delay} = fired_reference_{$delay} - 2.2u
  print release_reference_{$delay} fired_reference_{$delay} latency_{$delay}
  let release = release_reference_{$delay}
  let latency = latency_{$delay}
  set release = $&release
  set latency = $&latency
  let placed = (release gt 0) and (latency gt 0)
  set placed = $&placed

  * STEPS
  * Pixel 1b's X is aimed at the fall of ROWACK1 in the reference plus each offset. The reader
  * takes the offset that was reached from the run. Each run ends 1.2 us after that fall, about
  * 0.6 us after the AER has served row 2 and row 1 again.
  if $placed
    set index = 1
    foreach offset $offsets
      let onset = $release + $offset - $latency
      let lit = onset + 1n
      alter @vlight_1b[pwl] = [ 0 0 $&onset 0 $&lit $&supply ]
      let finish = $release + 1.2u
      set finish = $&finish
      tran 1n $finish
      let aim_{$delay}_{$index}_ns = $offset * 1e9
      print aim_{$delay}_{$index}_ns
      wrdata two_row_{$delay}_{$index}.txt v(rst) v(rowack1) v(rowack2) v(colreqb_a) v(colreqb_b) v(xcolumn_a.xbuffer.seen) v(xcolumn_b.xbuffer.seen) v(x1b.x) v(x2b.pc) v(x2b.vp)
      let next = $index + 1
      set index = $&next
    end
  end
end
.endc
.end
