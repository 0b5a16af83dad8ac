* pinor table deck {cell} {round}
.lib {models} {section}
.include {netlist}
.temp {temp}
.option reltol={reltol}

* supply
vpwr vpwr 0 {vdd}

* one source an input, a ramp on the driven pin and a flat level on the others
{sources}
xdut {ports} {cell}
{loads}
{fixture}

.control
set num_threads=1
save {saved}
{points}
* supply and options that the circuit ran with
let held_supply = @vpwr[dc]
echo "pinor-supply vdd=$&held_supply"
option
.endc
.end
