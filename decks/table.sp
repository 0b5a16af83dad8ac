* pinor table deck {cell} {arc} {state} {sense}
.lib {models} {section}
.include {netlist}
.temp {temp}
.option reltol={reltol}
.param ramp=1n load=1f vfrom=0 vto={vdd} start={start}

* supplies and side inputs
vpwr vpwr 0 {vdd}
{sides}

* one input edge a transient, each from its own DC operating point
vin in 0 pwl(0 'vfrom' 'start' 'vfrom' 'start+ramp' 'vto')
xdut {ports} {cell}
cload out 0 'load'

.control
set num_threads=1
save v(in) v(out)
{points}
.endc
.end
