photodiode dark current at 1.8 V with the kit's perimeter parameter and with the prototype's, ff 85 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 85
.option gmin=1e-16 abstol=1e-16

* The kit's subcircuit takes area and perim. The prototype's pj is not one of its
* parameters, so its perimeter stays at the default of 1 um.
Vcathode cathode 0 1.8
Vextracted 0 anode_extracted 0
Vprototype 0 anode_prototype 0
Vunit 0 anode_unit 0
Xextracted anode_extracted cathode sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
Xprototype anode_prototype cathode sky130_fd_pr__diode_pw2nd_05v5 area=100 pj=40
Xunit anode_unit cathode sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=1

.control
op
foreach diode extracted prototype unit
  let value = -i(v{$diode}) * 1e12
  echo "d1.dark_pa.$diode = $&value"
end
.endc
.end
