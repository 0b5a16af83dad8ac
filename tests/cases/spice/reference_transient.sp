* run edge {index} from its own DC operating point
alter @vin[pwl] = [ {pwl} ]
alter @cload[capacitance] = {load}
tran 0.1p {stop} 0 0.1p

* measure delay, slew and the settled output
meas tran delay trig v(in) val={v_in} {edge_in}=1 targ v(out) val={v_out} {edge_out}=1
meas tran slew trig v(out) val={v_slew_from} {edge_out}=1 targ v(out) val={v_slew_to} {edge_out}=1
meas tran settled find v(out) at={t_end}
echo "pinor point={index} delay=$&delay slew=$&slew settled=$&settled"
destroy all
