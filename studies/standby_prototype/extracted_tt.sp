extracted tfs_pixel standby current, tt 27 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option gmin=1e-16 abstol=1e-17 itl1=20000
.include extracted.cir
.end
