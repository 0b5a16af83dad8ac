* point {index}: pin capacitance, charge over swing from the input source
save v(in) v(out) i(vin)
alterparam ramp={ramp}
alterparam load={load}
alterparam vfrom=0
alterparam vto={vdd}
reset
tran {step} {stop} 0 {maxstep}
meas tran q_first integ i(vin) from=0 to={t_end}
meas tran end_first find v(out) at={t_end}
echo "pinor point={index} q_first=$&q_first end_first=$&end_first"
destroy all

alterparam vfrom={vdd}
alterparam vto=0
reset
tran {step} {stop} 0 {maxstep}
meas tran q_second integ i(vin) from=0 to={t_end}
meas tran end_second find v(out) at={t_end}
echo "pinor point={index} q_second=$&q_second end_second=$&end_second"
destroy all
