* point {index}: pin {input} capacitance, {arc} {state} {sense}, charge over swing from the input source
echo "pinor-begin point={index}"
{alter_sides}
alter @{load_source}[capacitance] = {load}
alter @{input_source}[pwl] = [ 0 0 {start} 0 {ramp_end} {vdd} ]
let held_input = @{input_source}[pwl]
let ramp_first = held_input[4] - held_input[2]
let vfrom_first = held_input[1]
let vto_first = held_input[5]
let load_first = @{load_source}[capacitance]
{read_sides}
echo "pinor point={index} ramp_first=$&ramp_first vfrom_first=$&vfrom_first vto_first=$&vto_first load_first=$&load_first{echo_sides} step={step} reltol={reltol} start={start} stop={stop} maxstep_first={maxstep_first} rerun={rerun}"
tran {step} {stop} 0 {maxstep_first}
echo "pinor-measure point={index}"
meas tran q_first integ i({input_source}) from=0 to={t_end}
meas tran end_first find v({output_node}) at={t_end}
echo "pinor point={index} q_first=$&q_first end_first=$&end_first"
destroy all

echo "pinor-begin point={index}"
alter @{input_source}[pwl] = [ 0 {vdd} {start} {vdd} {ramp_end} 0 ]
let held_input = @{input_source}[pwl]
let ramp_second = held_input[4] - held_input[2]
let vfrom_second = held_input[1]
let vto_second = held_input[5]
let load_second = @{load_source}[capacitance]
echo "pinor point={index} ramp_second=$&ramp_second vfrom_second=$&vfrom_second vto_second=$&vto_second load_second=$&load_second maxstep_second={maxstep_second}"
tran {step} {stop} 0 {maxstep_second}
rusage trantime
echo "pinor-measure point={index}"
meas tran q_second integ i({input_source}) from=0 to={t_end}
meas tran end_second find v({output_node}) at={t_end}
echo "pinor point={index} q_second=$&q_second end_second=$&end_second"
destroy all
