* point {index}: rising input
alterparam ramp={ramp}
alterparam load={load}
alterparam vfrom=0
alterparam vto={vdd}
reset
tran {step} {stop} 0 {maxstep}
meas tran d_first trig v(in) val={v_in_first} rise=1 targ v(out) val={v_out_first} {edge_out_first}=1
meas tran s_first trig v(out) val={v_slew_from_first} {edge_out_first}=1 targ v(out) val={v_slew_to_first} {edge_out_first}=1
meas tran end_first find v(out) at={t_end}
echo "pinor point={index} d_first=$&d_first s_first=$&s_first end_first=$&end_first"
destroy all

* point {index}: falling input
alterparam vfrom={vdd}
alterparam vto=0
reset
tran {step} {stop} 0 {maxstep}
meas tran d_second trig v(in) val={v_in_second} fall=1 targ v(out) val={v_out_second} {edge_out_second}=1
meas tran s_second trig v(out) val={v_slew_from_second} {edge_out_second}=1 targ v(out) val={v_slew_to_second} {edge_out_second}=1
meas tran end_second find v(out) at={t_end}
echo "pinor point={index} d_second=$&d_second s_second=$&s_second end_second=$&end_second"
destroy all
