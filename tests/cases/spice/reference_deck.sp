* pinor reference deck {cell} {arc}, each edge at a 0.1 ps step and maximum step
* Test input written for Pinor's step-rule check, not a table deck.
.lib {models} {section}
.include {netlist}
.temp {temp}
.option reltol=1e-6

* supplies and side inputs
vpwr vpwr 0 {vdd}
{sides}

* input ramp, cell and load
vin in 0 pwl(0 0 1e-12 0 2e-12 0)
xdut {ports} {cell}
cload out 0 1e-15

.control
set num_threads=1
save v(in) v(out)
{transients}
.endc
.end
