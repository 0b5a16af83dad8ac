# Run of the twin-netlist fault: the one table that signoff's arcs check catches when the hd
# netlist stands in for the hdll one (hdll a21oi_4, A1 to Y).
name = "twin_netlist"
netlist = "plain"
models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"

[options]
step_ps = 1.0
reltol = 1e-6
output_steps = 40
maxstep_cap_ps = 20.0
pilot_maxstep_ps = 1.0
rerun_below_steps = 30

[[cell]]
library = "hdll"
corner = "tt"
name = "a21oi_4"
arcs = ["A1->Y"]
