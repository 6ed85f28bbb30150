off-current of single devices, ff 85 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 85
.option gmin=1e-20 abstol=1e-21 itl1=20000
.control
set corner = "ff 85 C"
.endc
.include pixels.cir
.include device_leakage.cir
.end
