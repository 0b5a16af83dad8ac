* point {index}: {arc} {state}, disable of a low output against a pull to the supply (0 to Z)
echo "pinor-begin point={index}"
{alter_first}
alter @{load_source}[capacitance] = {load}
alter @{input_source}[pwl] = [ 0 {v_from} {start_first} {v_from} {ramp_end_first} {v_to} ]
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
meas tran begin_first find v({output_node}) at={start_first}
let mark_first = begin_first + {v_mark}
let near_first = begin_first + {v_near}
let far_first = begin_first + {v_far}
meas tran d_first trig v({input_node}) val={v_in} {input_edge}=1 targ v({output_node}) val=mark_first rise=1
meas tran s_first trig v({output_node}) val=near_first rise=1 targ v({output_node}) val=far_first rise=1
meas tran end_first find v({output_node}) at={t_end}
echo "pinor point={index} d_first=$&d_first s_first=$&s_first begin_first=$&begin_first end_first=$&end_first"
destroy all

* point {index}: {arc} {state}, disable of a high output against a pull to ground (1 to Z)
echo "pinor-begin point={index}"
{alter_second}
alter @{input_source}[pwl] = [ 0 {v_from} {start_second} {v_from} {ramp_end_second} {v_to} ]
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
meas tran begin_second find v({output_node}) at={start_second}
let mark_second = begin_second - {v_mark}
let near_second = begin_second - {v_near}
let far_second = begin_second - {v_far}
meas tran d_second trig v({input_node}) val={v_in} {input_edge}=1 targ v({output_node}) val=mark_second fall=1
meas tran s_second trig v({output_node}) val=near_second fall=1 targ v({output_node}) val=far_second fall=1
meas tran end_second find v({output_node}) at={t_end}
echo "pinor point={index} d_second=$&d_second s_second=$&s_second begin_second=$&begin_second end_second=$&end_second"
destroy all
