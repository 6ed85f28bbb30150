power-off transient under each integration method and current tolerance, tt 27 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include $NETLIST
.include ../../benches/power_off.cir
.include settings.cir
.end
