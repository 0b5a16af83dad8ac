* point {index}: pin capacitance, charge over swing from the input source
echo "pinor-begin point={index}"
save v(in) v(out) i(vin)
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
meas tran q_first integ i(vin) from=0 to={t_end}
meas tran end_first find v(out) at={t_end}
echo "pinor point={index} q_first=$&q_first end_first=$&end_first"
destroy all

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
meas tran q_second integ i(vin) from=0 to={t_end}
meas tran end_second find v(out) at={t_end}
echo "pinor point={index} q_second=$&q_second end_second=$&end_second"
destroy all
