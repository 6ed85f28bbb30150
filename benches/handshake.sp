row handshake of tfs_pixel at 1 pA and 10 nA, from ROWACK rising to the power gate off
.option method=gear gmin=1e-16 abstol=1e-16
.csparam supply = {vdd}

* SUPPLIES
* The bus pull-ups hang on their own supply, so VDD carries only the pixel's current.
Vdd vdd 0 {vdd}
Vperiphery periphery 0 {vdd}

* PIXEL
Xdut vdd 0 rst rstb rowack rowackb rowreqb colreqb tfs_pixel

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
* Constant from the fall of RST. The control block sets it for each run.
Iphoto xdut.n 0 pwl(0 0 1.1u 0 1.101u 1p)

* N CLAMP
* The kit's photodiode model stops ngspice when its junction passes slowly through 0.1 V of forward
* bias, where its sidewall capacitance changes form. X falling at power-off kicks N to about -0.1 V at
* FF 85 C, and 10 nA pulls it further, so N is held above about -50 mV. Above that the clamp is idle.
Bclamp 0 xdut.n I = max(0, -0.05 - v(xdut.n)) / 500

* ROW AND COLUMN BUSES
Crow rowreqb 0 50f
Ccolumn colreqb 0 200f

* PERIPHERY
* The control block sets the frame of each run.
Vframe frame 0 pwl(0 0 1 0)
Xcolumn colreqb periphery column_buffer
Xaer frame rowreqb colreqb rowack rowackb request periphery row_aer
.include $ROOT/benches/aer.cir

.control
* The deck prints raw readings. python -m aralia.state handshake checks them and prints the figures.

foreach current 1p 10n
  alter @iphoto[pwl] = [ 0 0 1.1u 0 1.101u $current ]
  let light = $current
  let max_step = 100u
  let waiting = 1m
  if light gt 1n
    let max_step = 100n
    let waiting = 1u
  end

  * FIRING
  * The first run only finds where N falls through 0.6 V. It stops there, or once 180 fC have left
  * N, a third more than the pixel needs to fire at SS -40 C.
  let t_fired_{$current}a = -1
  alter @vframe[pwl] = [ 0 0 1 0 ]
  let limit = 1.1u + 180f / light
  stop when v(xdut.n) < 0.5 when time > 1.2u
  tran 1n $&limit 0 $&max_step
  delete all
  meas tran t_fired_{$current}a when v(xdut.n)=0.6 fall=1 td=1.2u
  let fired = t_fired_{$current}a

  * HANDSHAKE
  * The second run puts a frame corner every hundredth of a step for one and a half steps on either
  * side of the firing, and ngspice lands on each. One long step across the firing edge left the PC
  * latch halfway at FF 85 C and 1 pA. The AER stays closed until the pixel has requested for 1 ms or
  * 1 us, because its flags latch on Newton iterates in long steps, and then opens with a corner
  * every nanosecond for 50 ns.
  * Steps of 1 us across the firing at 1 pA can still land the latch in its set state with no
  * acknowledge, which leaves ROWREQB high as the AER opens. The run is then repeated once from the
  * first run's plot with a corner every thousandth of a step.
  set attempts = 0
  if fired gt 0
    set firing = $curplot
    set attempts = 1
    set divisions = 100
    repeat 2
      if $divisions gt 0
        setplot $firing
        let opening = fired + waiting
        let spacing = max_step / $divisions
        let fine_corners = 3 * $divisions
        let open_corners = 50
        let waveform = vector(2 * (fine_corners + open_corners) + 4) * 0
        let corner = 0
        while corner lt fine_corners
          let waveform[2 * corner + 2] = fired + (corner - fine_corners / 2) * spacing
          let corner = corner + 1
        end
        let waveform[2 * fine_corners + 2] = opening
        let corner = 0
        while corner lt open_corners
          let waveform[2 * (fine_corners + corner) + 4] = opening + (corner + 1) * 1n
          let waveform[2 * (fine_corners + corner) + 5] = supply
          let corner = corner + 1
        end
        alter @vframe[pwl] = waveform
        let finish = opening + 2u
        tran 1n $&finish 0 $&max_step
        let opening_level = v(vdd)[0] / 2
        meas tran rowreqb_opening_v find v(rowreqb) when v(frame)=$&opening_level rise=1
        if ($divisions eq 100) and (rowreqb_opening_v gt opening_level)
          set attempts = 2
          set divisions = 1000
        else
          set divisions = 0
        end
      end
    end
  end
  let supply_v = v(vdd)[0]
  let half = supply_v / 2
  let gate_off = 0.9 * supply_v

  * CROSSINGS
  * Times near 100 ms keep only seven digits in a measure, so t_off is taken as one interval.
  let rowreqb_open_{$current}a_v = supply_v
  let t_acknowledge_{$current}a = -1
  let t_release_{$current}a = -1
  let t_gate_off_{$current}a = -1
  meas tran rowreqb_open_{$current}a_v find v(rowreqb) when v(frame)=$&half rise=1
  meas tran t_acknowledge_{$current}a when v(rowack)=$&half rise=1
  meas tran t_release_{$current}a when v(rowack)=$&half fall=1
  meas tran t_gate_off_{$current}a trig v(rowack) val=$&half rise=1 targ v(xdut.pc) val=$&gate_off rise=1
  let acknowledged = t_acknowledge_{$current}a
  let released = t_release_{$current}a

  * STATE 1 US AFTER ROWACK FALLS
  let pc_after_{$current}a_v = 0
  let vp_after_{$current}a_v = supply_v
  let rowreqb_min_{$current}a_v = 0
  if (released gt acknowledged) and (acknowledged gt 0)
    let t_check = released + 1u
    meas tran pc_after_{$current}a_v find v(xdut.pc) at=t_check
    meas tran vp_after_{$current}a_v find v(xdut.vp) at=t_check
    meas tran rowreqb_min_{$current}a_v min v(rowreqb) from=released to=t_check
  end

  print supply_v rowreqb_open_{$current}a_v t_acknowledge_{$current}a t_release_{$current}a t_gate_off_{$current}a
  let attempts_{$current}a = $attempts
  print pc_after_{$current}a_v vp_after_{$current}a_v rowreqb_min_{$current}a_v attempts_{$current}a
end
.endc
.end
