* second deck: hd dfrtp_1 CLK to Q, Q rising and then falling on two clock edges of one transient after a reset pulse
.lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice {section}
.include {pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp {temp}
.option method=gear reltol=1e-7

vpwr vpwr 0 {vdd}
* reset held until 0.2 ns, D high until after the first edge, two clock edges with the index ramp
vrst rst 0 pwl(0 0 0.2n 0 0.25n {vdd})
vd d 0 pwl(0 {vdd} {t_data} {vdd} {t_data_end} 0)
vclk clk 0 pwl(0 0 {t_first} 0 {t_first_end} {vdd} {t_data} {vdd} {t_data_end} 0 {t_second} 0 {t_second_end} {vdd})
xdut clk d rst 0 0 vpwr vpwr q sky130_fd_sc_hd__dfrtp_1
cq q 0 {load}

.control
set num_threads=1
save v(clk) v(q)
tran 0.1p {t_stop} 0 0.1p
meas tran clock_first when v(clk)={mid} rise=1
meas tran clock_second when v(clk)={mid} rise=2
meas tran rise_mid when v(q)={mid} rise=1
meas tran rise_low when v(q)={low} rise=1
meas tran rise_high when v(q)={high} rise=1
meas tran fall_mid when v(q)={mid} fall=1
meas tran fall_high when v(q)={high} fall=1
meas tran fall_low when v(q)={low} fall=1
meas tran held find v(q) at={t_first}
let rise_delay_ps = (rise_mid - clock_first) * 1e12
let rise_transition_ps = (rise_high - rise_low) * 1e12
let fall_delay_ps = (fall_mid - clock_second) * 1e12
let fall_transition_ps = (fall_low - fall_high) * 1e12
echo "second rise_delay_ps=$&rise_delay_ps rise_transition_ps=$&rise_transition_ps fall_delay_ps=$&fall_delay_ps fall_transition_ps=$&fall_transition_ps held_v=$&held"
.endc
.end
