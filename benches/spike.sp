time to first spike of tfs_pixel at 100 pA, from RST falling to ROWREQB falling
.option method=gear gmin=1e-16 abstol=1e-16
.csparam supply = {vdd}

* SUPPLIES
* The bus pull-ups hang on their own supply, so VDD carries only the pixel's current.
Vdd vdd 0 {vdd}
Vperiphery periphery 0 {vdd}
Vss vss 0 0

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

* N AND PC FORCED FOR THE DC SWEEP
* With force at 1 V, N follows target through 1 S and PC is held at 0 V, so the pixel sits in its
* integrating state whatever the nodesets. Through 1 mS the loop through M3 pulled N off its source
* and made the sweep hysteretic. With force at 0 V both sources carry no current.
Vforce force 0 0
Vtarget target 0 0
Bforce xdut.n 0 I = v(force) * (v(xdut.n) - v(target))
Bhold xdut.pc 0 I = v(force) * v(xdut.pc)
Iprobe 0 xdut.n dc 0 ac 1

* EVENT PACER
* A repeat of the spike run puts its corners here, and ngspice lands on each.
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
* The deck prints raw readings. python -m aralia.spike spike checks them and prints the figure.
let half = supply / 2
set half = $&half
let supply_v = supply
print supply_v

* THRESHOLD
* N is swept in 20 mV steps with the pixel integrating, for the time at which N crosses the event
* inverter's threshold, which places the time steps. A second sweep in 0.2 mV steps from 5 mV below
* that crossing to 15 mV above gives the threshold from which the event delay is taken. At 100 pA N
* falls about 1 mV per microsecond, so the 4 mV error of the first sweep would be 4 us of delay.
alter vforce = 1
dc vtarget 0.3 1.3 20m
let v_trip = -1
meas dc v_trip find v(xdut.n) when v(xdut.x)=$&half fall=1
set trip = $&v_trip
let below = v_trip - 0.03
set below = $&below
print v_trip
let v_threshold = -1
if v_trip gt 0
  let low = v_trip - 5m
  let high = v_trip + 15m
  set low = $&low
  set high = $&high
  dc vtarget $low $high 0.2m
  * The preset above belongs to the plot of the first sweep
  let v_threshold = -1
  meas dc v_threshold find v(xdut.n) when v(xdut.x)=$&half fall=1
end
set threshold = $&v_threshold
print v_threshold
alter vforce = 0

* SPIKE
* The window holds 200 fC, half again what the pixel needs at SS -40 C.
foreach current 100p
  alter @iphoto[pwl] = [ 0 0 1.1u 0 1.101u $current ]
  let light = $current
  let window = 1.2u + 200f / light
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

  * SPIKE AND HANDSHAKE
  * The second run repeats the corners of the first up to 3 % before that time, then puts one every
  * 1/3000 of it up to 3 % after it, where the AER opens with a corner every nanosecond for 50 ns.
  * Its charge tolerance is 1e-18 C. At the default of 1e-14 C, ten times the charge of a 1 fF node
  * at 1 V, the step control ignored the pixel's small nodes and the PC latch flipped inside one
  * step while X rose at FF 85 C. When the solver still lands the firing in the standby state, PC
  * rises before ROWACK, and the run is repeated with the fine corners shifted by a third of their
  * spacing.
  * Its truncation error factor trtol is 1, not the default 7, so that the step control keeps the
  * steps short while N snaps from the threshold to ground. At 7 the widest step between the two
  * crossings of the event delay reached 46 ns and the delay read half its value at SS -40 C.
  let window_{$current}a = $window
  print window_{$current}a
  let t_opening_{$current}a = -1
  let t_reset_end_{$current}a = -1
  let t_spike_{$current}a = -1
  let t_acknowledge_{$current}a = -1
  let t_release_{$current}a = -1
  let t_threshold_{$current}a = -1
  let event_delay_{$current}a = -1
  let event_step_{$current}a = -1
  let reset_pc_v = supply
  let reset_vp_v = 0
  let reset_n_v = 0
  let reset_rowreqb_v = 0
  let reset_colreqb_v = 0
  let tries = 0
  let shift = 0
  let paced = 0
  let retry = 1
  while (event gt 0) and (retry eq 1) and (tries lt 4)
    let first = 0.97 * event + shift * event / 9000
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
    set shift = $&shift
    set paced = $&paced
    option chgtol=1e-18 trtol=1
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
    let t_threshold_{$current}a = -1
    let event_delay_{$current}a = -1
    let event_step_{$current}a = -1
    let t_power_off = -1
    meas tran t_opening_{$current}a when v(frame)=$half rise=1
    meas tran t_reset_end_{$current}a when v(rst)=$half fall=1
    meas tran t_spike_{$current}a when v(rowreqb)=$half fall=1 from=1.2u
    meas tran t_acknowledge_{$current}a when v(rowack)=$half rise=1
    meas tran t_release_{$current}a when v(rowack)=$half fall=1
    meas tran t_threshold_{$current}a when v(xdut.n)=$threshold fall=1 from=1.2u
    meas tran event_delay_{$current}a trig v(xdut.n) val=$threshold fall=1 td=1.2u targ v(rowreqb) val=$half fall=1 td=1.2u
    let reset_pc_v = supply
    let reset_vp_v = 0
    let reset_n_v = 0
    let reset_rowreqb_v = 0
    let reset_colreqb_v = 0
    meas tran reset_pc_v find v(xdut.pc) at=1.1u
    meas tran reset_vp_v find v(xdut.vp) at=1.1u
    meas tran reset_n_v find v(xdut.n) at=1.1u
    meas tran reset_rowreqb_v find v(rowreqb) at=1.1u
    meas tran reset_colreqb_v find v(colreqb) at=1.1u
    meas tran t_power_off when v(xdut.pc)=$half rise=1 from=1.2u
    let acknowledged = t_acknowledge_{$current}a
    let landed = 1
    if (acknowledged lt 0) or ((t_power_off gt 0) and (t_power_off lt acknowledged))
      let landed = 0
      let shift = shift + 1
      let retry = 1
    end

    * EVENT DELAY
    * A measure keeps seven digits, a nanosecond at 1 ms, so the delay is one interval from the
    * threshold crossing to ROWREQB falling, and the widest step across it is printed beside it.
    * The delay counts once it spans four steps. If it does not, the run is repeated with a corner
    * every 0.5 ns from 0.2 us before the crossing to 0.6 us after ROWREQB fell, as the handshake
    * bench does across its firing. Up to the first corner the repeat takes the same steps. A run
    * that snapped early inside a long step fires later in the repeat, by up to one spacing of the
    * fine corners, about 0.45 us, so the window reaches that far past the first firing. The first
    * run cannot place such a window, because it finds the firing only to within one of its steps,
    * about 2 us.
    let resolved = 0
    let crossed = t_threshold_{$current}a
    let spiked = t_spike_{$current}a
    if (crossed gt 0) and (spiked gt crossed)
      let points = length(time)
      let later = time[1,points - 1]
      let earlier = time[0,points - 2]
      let widest = vecmax((later - earlier) * (later gt crossed) * (earlier lt spiked))
      let event_step_{$current}a = widest
      let delay = event_delay_{$current}a
      if (delay gt 0) and (widest le delay / 4)
        let resolved = 1
      end
      if (resolved eq 0) and (landed eq 1) and (paced eq 0)
        let paced = 1
        let retry = 1
        let pace_step = 0.5n
        let pace_from = crossed - 0.2u
        let pace_corners = floor((spiked + 0.6u - pace_from) / pace_step) + 1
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
  print reset_pc_v reset_vp_v reset_n_v reset_rowreqb_v reset_colreqb_v
end

.endc
.end
