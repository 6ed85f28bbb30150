power-off transient under each integration method and current tolerance, ff 85 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 85
.param vdd=1.8
.include $NETLIST
.include ../../benches/power_off.cir
.include settings.cir
.end
