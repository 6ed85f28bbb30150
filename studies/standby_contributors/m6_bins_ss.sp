gen1 M6 at its standby bias on the four pfet_01v8 bins that meet at W = 1 um, L = 1 um, ss -40 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.option gmin=1e-16 abstol=1e-16 itl1=20000
.include ../standby_prototype/pixels.cir

* M6 IN STANDBY
* Gate, source and n-well at VDD, drain at 0 V. The kit's bins split at W = 1 um and
* L = 1 um, so the four nudged devices each sit inside one of them.
Vdd vdd 0 1.8
Xextracted 0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.345 as=0.345 pd=2.69 ps=2.69
Xprototype 0 vdd vdd vdd pmos w=1 l=1
Xnarrow_short 0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.999 l=0.999
Xnarrow_long 0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.999 l=1.001
Xwide_short 0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.001 l=0.999
Xwide_long 0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.001 l=1.001

.control
op
foreach device extracted narrow_short narrow_long wide_short wide_long
  let value = @m.x{$device}.msky130_fd_pr__pfet_01v8[igidl] * 1e12
  echo "m6.gidl_pa.$device = $&value"
end
let value = @m.xprototype.x1.msky130_fd_pr__pfet_01v8[igidl] * 1e12
echo "m6.gidl_pa.prototype = $&value"
.endc
.end
