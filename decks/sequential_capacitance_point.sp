* point {index}: pin {input} capacitance, {arc} {state}, charge over swing from the input source during its measured edge and its return edge
echo "pinor-begin point={index}"
{alters}
alter @{load_source}[capacitance] = {load}
{reads}
let load_first = @{load_source}[capacitance]
echo "pinor point={index} load_first=$&load_first{echo}"
tran {step} {stop} 0 {maxstep}
let points_first = length(time)
let steps_first = time[1,points_first-1] - time[0,points_first-2]
let largest_first = vecmax(steps_first)
let stop_first = time[points_first-1]
echo "pinor point={index} points_first=$&points_first largest_first=$&largest_first stop_first=$&stop_first"
rusage trantime
echo "pinor-measure point={index}"
meas tran q_first integ i({input_source}) from={measured_start} to={measured_end}
meas tran q_second integ i({input_source}) from={back_start} to={back_end}
meas tran end_first find v({output_node}) at={t_end}
echo "pinor point={index} q_first=$&q_first q_second=$&q_second end_first=$&end_first"
destroy all
