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

* EVENT PACER
* A repeat of a point puts its corners here, and ngspice lands on each.
Vpace pace 0 pwl(0 0 1 0)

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
  alter @vpace[pwl] = [ 0 0 1 0 ]
  let light = $current
  set light = $&light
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
  * 1/3000 of it up to the opening of the AER, with a corner every nanosecond for 50 ns after it.
  * The AER opens 3 % after the crossing, and no sooner than 2 us after it. With the opening at 3 %
  * alone, ROWREQB fell after it at SS 1.62 V -40 C and 10 nA, 432 ns after the crossing, and the
  * point was lost (study "Corner crossings"). The run takes a charge tolerance of 1e-18 C, as the
  * spike bench does. When the solver still lands the firing in the standby state, PC rises before
  * ROWACK, and the run is repeated with the fine corners shifted by a third of their spacing. When
  * the event delay spans fewer than four steps, the run is repeated, at most twice, with 4000
  * pacing corners, 2 ns apart or wider, from one fine spacing and 0.2 us before the crossing to one
  * fine spacing and 0.6 us after ROWREQB fell. At low currents the crossing of the repeat moved by
  * microseconds from that of the first run, so the window reaches a fine spacing either way. The
  * dark point prints no delay and is not repeated for it.
  * With the spike bench's truncation error factor of 1, handshakes from 1 pA to 20 pA stopped with
  * "Timestep too small" at the AER's and the column buffer's flags, so the factor stays at
  * ngspice's 7 and the pacing bounds the step.
  let window_{$current}a = $window
  print window_{$current}a
  let t_opening_{$current}a = -1
  let t_reset_end_{$current}a = -1
  let t_spike_{$current}a = -1
  let t_acknowledge_{$current}a = -1
  let t_release_{$current}a = -1
  let event_delay_{$current}a = -1
  let event_step_{$current}a = -1
  let t_threshold_{$current}a = -1
  let tries = 0
  let shift = 0
  let paced = 0
  let retry = 1
  while (event gt 0) and (retry eq 1) and (tries lt 4)
    let first = 0.97 * event + shift * event / 9000
    let opening = 1.03 * event
    if opening lt event + 2u
      let opening = event + 2u
    end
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
    set spacing = $&spacing
    set tries = $&tries
    set shift = $&shift
    set paced = $&paced
    option chgtol=1e-18 trtol=7
    tran 1n $finish 0 $max_step
    let tries = $tries + 1
    let shift = $shift
    let paced = $paced
    let retry = 0
    let t_opening_{$current}a = -1
    let t_reset_end_{$current}a = -1
    let t_spike_{$current}a = -1
    let t_acknowledge_{$current}a = -1
    let t_release_{$current}a = -1
    let event_delay_{$current}a = -1
    let event_step_{$current}a = -1
    let t_power_off = -1
    meas tran t_opening_{$current}a when v(frame)=$half rise=1
    meas tran t_reset_end_{$current}a when v(rst)=$half fall=1
    meas tran t_spike_{$current}a when v(rowreqb)=$half fall=1 from=1.2u
    meas tran t_acknowledge_{$current}a when v(rowack)=$half rise=1
    meas tran t_release_{$current}a when v(rowack)=$half fall=1
    meas tran event_delay_{$current}a trig v(xdut.n) val=$trip fall=1 td=1.2u targ v(rowreqb) val=$half fall=1 td=1.2u
    meas tran t_power_off when v(xdut.pc)=$half rise=1 from=1.2u
    let acknowledged = t_acknowledge_{$current}a
    let landed = 1
    if (acknowledged lt 0) or ((t_power_off gt 0) and (t_power_off lt acknowledged))
      let landed = 0
      let shift = shift + 1
      let retry = 1
    end

    * EVENT DELAY
    * From the threshold crossing to ROWREQB falling, with the widest step across it, as in the
    * spike bench. A measure keeps seven digits, 100 ns at 0.13 s, so at 1 pA both crossings may
    * print as one time.
    let t_threshold_{$current}a = -1
    meas tran t_threshold_{$current}a when v(xdut.n)=$trip fall=1 from=1.2u
    let crossed = t_threshold_{$current}a
    let spiked = t_spike_{$current}a
    if (crossed gt 0) and (spiked ge crossed)
      let points = length(time)
      let later = time[1,points - 1]
      let earlier = time[0,points - 2]
      let widest = vecmax((later - earlier) * (later gt crossed) * (earlier lt spiked))
      let event_step_{$current}a = widest
      let delay = event_delay_{$current}a
      if ($light gt 0) and (landed eq 1) and (paced lt 2) and ((delay le 0) or (widest gt delay / 4))
        let paced = paced + 1
        let retry = 1
        let pace_from = crossed - 0.2u - $spacing
        let pace_span = spiked + 0.6u + $spacing - pace_from
        let pace_step = pace_span / 4000
        if pace_step lt 2n
          let pace_step = 2n
        end
        let pace_corners = floor(pace_span / pace_step) + 1
        let pacing = vector(2 * pace_corners) * 0
        let corner = 0
        while corner lt pace_corners
          let pacing[2 * corner] = pace_from + corner * pace_step
          let corner = corner + 1
        end
        alter @vpace[pwl] = pacing
      end
    end
    let event = $event
  end
  let attempts_{$current}a = tries
  print t_opening_{$current}a t_reset_end_{$current}a t_spike_{$current}a t_acknowledge_{$current}a t_release_{$current}a attempts_{$current}a
  print t_threshold_{$current}a event_delay_{$current}a event_step_{$current}a
end

* TOLERANCE
* The first run at 1 pA again, with gmin and abstol ten times lower.
option gmin=1e-17 abstol=1e-17 chgtol=1e-14
alter @vpace[pwl] = [ 0 0 1 0 ]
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
