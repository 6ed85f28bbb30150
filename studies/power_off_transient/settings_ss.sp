power-off transient under each integration method and current tolerance, ss -40 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vdd=1.8
.include $NETLIST
.include ../../benches/power_off.cir
.include settings.cir
.end
