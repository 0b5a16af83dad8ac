* point {index}: rising input
echo "pinor-begin point={index}"
alterparam ramp={ramp}
alterparam load={load}
alterparam vfrom=0
alterparam vto={vdd}
reset
let held_pwl = @vin[pwl]
let ramp_first = held_pwl[4] - held_pwl[2]
let vfrom_first = held_pwl[1]
let vto_first = held_pwl[5]
let load_first = @cload[capacitance]
{read_sides}
echo "pinor point={index} ramp_first=$&ramp_first vfrom_first=$&vfrom_first vto_first=$&vto_first load_first=$&load_first{echo_sides}"
tran {step} {stop} 0 {maxstep}
echo "pinor-measure point={index}"
meas tran d_first trig v(in) val={v_in_first} rise=1 targ v(out) val={v_out_first} {edge_out_first}=1
meas tran s_first trig v(out) val={v_slew_from_first} {edge_out_first}=1 targ v(out) val={v_slew_to_first} {edge_out_first}=1
meas tran end_first find v(out) at={t_end}
echo "pinor point={index} d_first=$&d_first s_first=$&s_first end_first=$&end_first"
destroy all

* point {index}: falling input
echo "pinor-begin point={index}"
alterparam vfrom={vdd}
alterparam vto=0
reset
let held_pwl = @vin[pwl]
let ramp_second = held_pwl[4] - held_pwl[2]
let vfrom_second = held_pwl[1]
let vto_second = held_pwl[5]
let load_second = @cload[capacitance]
echo "pinor point={index} ramp_second=$&ramp_second vfrom_second=$&vfrom_second vto_second=$&vto_second load_second=$&load_second"
tran {step} {stop} 0 {maxstep}
echo "pinor-measure point={index}"
meas tran d_second trig v(in) val={v_in_second} fall=1 targ v(out) val={v_out_second} {edge_out_second}=1
meas tran s_second trig v(out) val={v_slew_from_second} {edge_out_second}=1 targ v(out) val={v_slew_to_second} {edge_out_second}=1
meas tran end_second find v(out) at={t_end}
echo "pinor point={index} d_second=$&d_second s_second=$&s_second end_second=$&end_second"
destroy all
