* point {index}: {arc} {state}, {output} {output_edge}s on the measured edge after the inputs set its state
echo "pinor-begin point={index}"
{alters}
alter @{load_source}[capacitance] = {load}
{reads}
let load_{edge} = @{load_source}[capacitance]
echo "pinor point={index} load_{edge}=$&load_{edge}{echo}"
tran {step} {stop} 0 {maxstep}
let points_{edge} = length(time)
let steps_{edge} = time[1,points_{edge}-1] - time[0,points_{edge}-2]
let largest_{edge} = vecmax(steps_{edge})
let stop_{edge} = time[points_{edge}-1]
echo "pinor point={index} points_{edge}=$&points_{edge} largest_{edge}=$&largest_{edge} stop_{edge}=$&stop_{edge}"
{rusage}
echo "pinor-measure point={index}"
meas tran begin_{edge} find v({output_node}) at={t_measured}
meas tran d_{edge} trig v({input_node}) val={v_in} td={t_measured} {input_edge}=1 targ v({output_node}) val={v_out} td={t_measured} {output_edge}=1
meas tran s_{edge} trig v({output_node}) val={v_slew_from} td={t_measured} {output_edge}=1 targ v({output_node}) val={v_slew_to} td={t_measured} {output_edge}=1
meas tran end_{edge} find v({output_node}) at={t_end}
echo "pinor point={index} begin_{edge}=$&begin_{edge} d_{edge}=$&d_{edge} s_{edge}=$&s_{edge} end_{edge}=$&end_{edge}"
destroy all
