* point {index}: pin {input} capacitance, {arc} {state}, charge over swing from the enable source during its ramp, rising edge
echo "pinor-begin point={index}"
{alter_first}
alter @{load_source}[capacitance] = {load}
alter @{input_source}[pwl] = [ 0 0 {start_first} 0 {ramp_end_first} {vdd} ]
let held_input = @{input_source}[pwl]
let start_first = held_input[2]
let ramp_first = held_input[4] - held_input[2]
let vfrom_first = held_input[1]
let vto_first = held_input[5]
let load_first = @{load_source}[capacitance]
{read_first}
echo "pinor point={index} start_first=$&start_first ramp_first=$&ramp_first vfrom_first=$&vfrom_first vto_first=$&vto_first load_first=$&load_first{echo_first}"
tran {step} {stop} 0 {maxstep_first}
let points_first = length(time)
let steps_first = time[1,points_first-1] - time[0,points_first-2]
let largest_first = vecmax(steps_first)
let stop_first = time[points_first-1]
echo "pinor point={index} points_first=$&points_first largest_first=$&largest_first stop_first=$&stop_first"
echo "pinor-measure point={index}"
meas tran q_first integ i({input_source}) from={start_first} to={ramp_end_first}
meas tran end_first find v({output_node}) at={t_end}
echo "pinor point={index} q_first=$&q_first end_first=$&end_first"
destroy all

* point {index}: pin {input} capacitance, falling edge
echo "pinor-begin point={index}"
{alter_second}
alter @{input_source}[pwl] = [ 0 {vdd} {start_second} {vdd} {ramp_end_second} 0 ]
let held_input = @{input_source}[pwl]
let start_second = held_input[2]
let ramp_second = held_input[4] - held_input[2]
let vfrom_second = held_input[1]
let vto_second = held_input[5]
let load_second = @{load_source}[capacitance]
{read_second}
echo "pinor point={index} start_second=$&start_second ramp_second=$&ramp_second vfrom_second=$&vfrom_second vto_second=$&vto_second load_second=$&load_second{echo_second}"
tran {step} {stop} 0 {maxstep_second}
let points_second = length(time)
let steps_second = time[1,points_second-1] - time[0,points_second-2]
let largest_second = vecmax(steps_second)
let stop_second = time[points_second-1]
echo "pinor point={index} points_second=$&points_second largest_second=$&largest_second stop_second=$&stop_second"
rusage trantime
echo "pinor-measure point={index}"
meas tran q_second integ i({input_source}) from={start_second} to={ramp_end_second}
meas tran end_second find v({output_node}) at={t_end}
echo "pinor point={index} q_second=$&q_second end_second=$&end_second"
destroy all
