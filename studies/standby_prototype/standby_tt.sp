standby current of tfs_pixel and tfs_pixel_gen1, tt 27 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option gmin=1e-17 abstol=1e-18 itl1=20000
.control
set corner = "tt 27 C"
set gmin_tight = 1e-18
set abstol_tight = 1e-19
.endc
.include pixels.cir
.include standby_circuit.cir
.include standby_measure.cir
.end
