# Run of the twin-netlist fault: hdll a21oi_4 alone, whose fall delays moved most (median
# -10.8 % on A1) when the hd netlist stood in for the hdll one against the baseline run.
name = "twin_netlist"
libraries = ["hdll"]
corners = ["tt"]
cells = ["a21oi_4"]
netlist = "plain"
models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"

[options]
step_ps = 1.0
maxstep_ps = 1.0
reltol = 1e-4
