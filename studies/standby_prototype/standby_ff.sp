standby current of tfs_pixel and tfs_pixel_gen1, ff 85 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 85
.option gmin=1e-17 abstol=1e-18 itl1=20000
.control
set corner = "ff 85 C"
set gmin_tight = 1e-18
set abstol_tight = 1e-19
.endc
.include pixels.cir
.include standby_circuit.cir
.include standby_measure.cir
.end
