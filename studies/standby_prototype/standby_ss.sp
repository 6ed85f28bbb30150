standby current of tfs_pixel and tfs_pixel_gen1, ss -40 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
* At -40 C the operating point does not converge with gmin 1e-18, so this
* corner runs one decade higher. Its smallest reported current is 16 fA.
.option gmin=1e-16 abstol=1e-17 itl1=20000
.control
set corner = "ss -40 C"
set gmin_tight = 1e-17
set abstol_tight = 1e-18
.endc
.include pixels.cir
.include standby_circuit.cir
.include standby_measure.cir
.end
