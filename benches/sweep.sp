spike times of tfs_pixel from 1 pA to 10 nA, the event inverter's threshold and the capacitance at N
.option method=gear gmin=1e-16 abstol=1e-16
.csparam supply = {vdd}

* SUPPLIES
* The bus pull-ups hang on their own supply, so VDD carries only the pixel's current.
Vdd vdd 0 {vdd}
Vperiphery periphery 0 {vdd}

* VSS through 1 milliohm, with no source in it. The current of an ideal VSS source sums every return of
* the R/C netlist and jitters by femtoamperes, so in the rerun at abstol 1e-17 its branch stopped
* converging and the run at SS -40 C ended with "Timestep too small". Ishift raises VSS for the
* threshold sensitivity of M7, 10 mV at 10 A.
Rss vss 0 1m
Ishift 0 vss 0

* PIXEL
Xdut vdd vss rst rstb rowack rowackb rowreqb colreqb tfs_pixel

* START IN STANDBY
.nodeset v(xdut.pc)={vdd} v(xdut.vp)=0 v(xdut.n)=0 v(xdut.x)=0
.nodeset v(request)=0 v(xaer.release)=0 v(xcolumn.seen)=0

* GLOBAL RESET FROM 100 NS TO 1.1 US
Vrst rst_drive 0 pwl(0 0 100n 0 101n {vdd} 1.1u {vdd} 1.101u 0)
Vrstb rstb_drive 0 pwl(0 {vdd} 100n {vdd} 101n 0 1.1u 0 1.101u {vdd})
Rrst rst_drive rst 200
Rrstb rstb_drive rstb 200
Crst rst 0 100f
Crstb rstb 0 100f

* PHOTOCURRENT
* Constant from the fall of RST. The control block sets it.
Iphoto xdut.n 0 pwl(0 0 1 0)

* N CLAMP
* Holds N above about -50 mV after power-off, as in the handshake bench, where the kit's photodiode
* model stalls ngspice at slow forward bias. It is idle until X falls at power-off.
Bclamp 0 xdut.n I = max(0, -0.05 - v(xdut.n)) / 500

* N AND PC FORCED FOR THE DC SWEEPS
* With force at 1 V, N follows target through 1 S and PC is held at 0 V, so the pixel sits in its
* integrating state whatever the nodesets. Through 1 mS the loop through M3 pulled N off its source
* and made the sweep hysteretic. With force at 0 V both sources carry no current.
Vforce force 0 0
Vtarget target 0 0
Bforce xdut.n 0 I = v(force) * (v(xdut.n) - v(target))
Bhold xdut.pc 0 I = v(force) * v(xdut.pc)
Iprobe 0 xdut.n dc 0 ac 1

* ROW AND COLUMN BUSES
Crow rowreqb 0 50f
Ccolumn colreqb 0 200f

* PERIPHERY
Vframe frame 0 pwl(0 0 1 0)
Xcolumn colreqb periphery column_buffer
Xaer frame rowreqb colreqb rowack rowackb request periphery row_aer
.include $ROOT/benches/aer.cir

.control
* The deck prints raw readings. python -m aralia.spike sweep checks them and prints the figures.
let half = supply / 2
set half = $&half
set supply = $&supply
let supply_v = supply
print supply_v

* EVENT INVERTER
* N is swept with the pixel integrating, first in 20 mV steps and then in 0.2 mV steps from 5 mV
* below the crossing to 15 mV above. The threshold is N where X crosses VDD/2. Raising VDD by
* 10 mV raises the source and body of M6 together, which lowers its threshold voltage by as much,
* and raising VSS does the same for M7. Values that later analyses need are kept in shell
* variables, because a vector lives only in the plot that made it.
alter vforce = 1
dc vtarget 0.3 1.3 20m
let v_coarse = -1
meas dc v_coarse when v(xdut.x)=$&half fall=1
let low = v_coarse - 5m
let high = v_coarse + 15m
set low = $&low
set high = $&high
dc vtarget $low $high 0.2m
let v_trip = -1
meas dc v_trip find v(xdut.n) when v(xdut.x)=$&half fall=1
set trip = $&v_trip
print v_trip
let shift_v = 0.01
let raised = supply + shift_v
set raised = $&raised
set shift = $&shift_v
print shift_v
alter vdd = $raised
dc vtarget $low $high 0.2m
let v_trip_vdd = -1
meas dc v_trip_vdd find v(xdut.n) when v(xdut.x)=$&half fall=1
print v_trip_vdd
alter vdd = $supply
let shift_a = $shift * 1000
set shift_a = $&shift_a
alter ishift = $shift_a
dc vtarget $low $high 0.2m
let v_trip_vss = -1
meas dc v_trip_vss find v(xdut.n) when v(xdut.x)=$&half fall=1
print v_trip_vss
alter ishift = 0

* CAPACITANCE AT N
* From an AC analysis at 1 MHz with N held halfway through its swing, as the imaginary part of the
* admittance that Iprobe sees.
let middle = (supply + $trip) / 2
set middle = $&middle
alter vtarget = $middle
ac lin 1 1meg 1meg
let c_n_ff = imag(1 / v(xdut.n)) / (2 * pi * 1meg) * 1e15
let c_middle_v = $middle
print c_n_ff c_middle_v
alter vforce = 0
let below = $trip - 0.03
set below = $&below

* SPIKE TIMES
* Each current runs as in the spike bench, and the dark (0) last. The window holds 200 fC, enough
* for 1 pA at SS -40 C, and the dark window is 10 s.
foreach current 1p 2p 5p 10p 20p 50p 100p 200p 500p 1n 2n 5n 10n 0
  alter @iphoto[pwl] = [ 0 0 1.1u 0 1.101u $current ]
  let light = $current
  let window = 10
  if light gt 0
    let window = 1.2u + 200f / light
  end
  set window = $&window
  let max_step = window / 1000
  set max_step = $&max_step

  * APPROACH
  * The first run keeps the AER closed, puts a frame corner every 2 % of the time from 1.2 us on,
  * and stops once N is 30 mV below the threshold. It gives the time at which N crosses the
  * threshold. In steps this long the solver may land the firing in the standby state, but N falls
  * through the threshold either way.
  let corners = floor(ln(window / 1.2u) / ln(1.02)) + 1
  let waveform = vector(2 * corners + 2) * 0
  let corner = 0
  let moment = 1.2u
  while corner lt corners
    let waveform[2 * corner + 2] = moment
    let moment = moment * 1.02
    let corner = corner + 1
  end
  alter @vframe[pwl] = waveform
  option chgtol=1e-14
  stop when v(xdut.n) < $below when time > 1.2u
  tran 1n $window 0 $max_step
  delete all
  let t_crossing_{$current}a = -1
  meas tran t_crossing_{$current}a when v(xdut.n)=$trip fall=1 from=1.2u
  print t_crossing_{$current}a
  let event = t_crossing_{$current}a
  set event = $&event
  if $current eq 1p
    set crossing_1pa = $&event
  end

  * SPIKE AND HANDSHAKE
  * The second run repeats the corners of the first up to 3 % before that time, then puts one every
  * 1/3000 of it up to 3 % after it, where the AER opens with a corner every nanosecond for 50 ns.
  * Its charge tolerance is 1e-18 C. At the default of 1e-14 C, ten times the charge of a 1 fF node
  * at 1 V, the step control ignored the pixel's small nodes and the PC latch flipped inside one
  * step while X rose at FF 85 C. When the solver still lands the firing in the standby state, PC
  * rises before ROWACK, and the run is repeated with the fine corners shifted by a third of their
  * spacing, at most twice.
  let window_{$current}a = $window
  print window_{$current}a
  let t_opening_{$current}a = -1
  let t_reset_end_{$current}a = -1
  let t_spike_{$current}a = -1
  let t_acknowledge_{$current}a = -1
  let t_release_{$current}a = -1
  let tries = 0
  let landed = 0
  while (event gt 0) and (landed eq 0) and (tries lt 3)
    let first = 0.97 * event + tries * event / 9000
    let opening = 1.03 * event
    let spacing = event / 3000
    let early_corners = floor(ln(0.97 * event / 1.2u) / ln(1.02)) + 1
    let fine_corners = floor((opening - first) / spacing)
    let open_corners = 50
    let waveform = vector(2 * (early_corners + fine_corners + open_corners) + 4) * 0
    let corner = 0
    let moment = 1.2u
    while corner lt early_corners
      let waveform[2 * corner + 2] = moment
      let moment = moment * 1.02
      let corner = corner + 1
    end
    let corner = 0
    while corner lt fine_corners
      let waveform[2 * (early_corners + corner) + 2] = first + corner * spacing
      let corner = corner + 1
    end
    let waveform[2 * (early_corners + fine_corners) + 2] = opening
    let corner = 0
    while corner lt open_corners
      let waveform[2 * (early_corners + fine_corners + corner) + 4] = opening + (corner + 1) * 1n
      let waveform[2 * (early_corners + fine_corners + corner) + 5] = supply
      let corner = corner + 1
    end
    alter @vframe[pwl] = waveform
    let finish = opening + 2u
    set finish = $&finish
    set tries = $&tries
    option chgtol=1e-18
    tran 1n $finish 0 $max_step
    let tries = $tries + 1
    let t_opening_{$current}a = -1
    let t_reset_end_{$current}a = -1
    let t_spike_{$current}a = -1
    let t_acknowledge_{$current}a = -1
    let t_release_{$current}a = -1
    let t_power_off = -1
    meas tran t_opening_{$current}a when v(frame)=$half rise=1
    meas tran t_reset_end_{$current}a when v(rst)=$half fall=1
    meas tran t_spike_{$current}a when v(rowreqb)=$half fall=1 from=1.2u
    meas tran t_acknowledge_{$current}a when v(rowack)=$half rise=1
    meas tran t_release_{$current}a when v(rowack)=$half fall=1
    meas tran t_power_off when v(xdut.pc)=$half rise=1 from=1.2u
    let acknowledged = t_acknowledge_{$current}a
    let landed = 1
    if (acknowledged lt 0) or ((t_power_off gt 0) and (t_power_off lt acknowledged))
      let landed = 0
    end
    let event = $event
  end
  let attempts_{$current}a = tries
  print t_opening_{$current}a t_reset_end_{$current}a t_spike_{$current}a t_acknowledge_{$current}a t_release_{$current}a attempts_{$current}a
end

* TOLERANCE
* The first run at 1 pA again, with gmin and abstol ten times lower.
option gmin=1e-17 abstol=1e-17
alter @iphoto[pwl] = [ 0 0 1.1u 0 1.101u 1p ]
let window = 200m
let corners = floor(ln(window / 1.2u) / ln(1.02)) + 1
let waveform = vector(2 * corners + 2) * 0
let corner = 0
let moment = 1.2u
while corner lt corners
  let waveform[2 * corner + 2] = moment
  let moment = moment * 1.02
  let corner = corner + 1
end
alter @vframe[pwl] = waveform
stop when v(xdut.n) < $below when time > 1.2u
tran 1n 200m 0 200u
delete all
let t_crossing_low_1pa = -1
meas tran t_crossing_low_1pa when v(xdut.n)=$trip fall=1 from=1.2u
print t_crossing_low_1pa
.endc
.end
