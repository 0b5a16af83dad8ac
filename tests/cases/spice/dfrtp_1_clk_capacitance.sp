* second deck: hd dfrtp_1 CLK capacitance with D high at tt, charge over swing of the clock source on its rising edge, which loads Q high, and on its falling edge
.lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 25
.option method=gear reltol=1e-7

* index 0.122474 ns with derate 1.0 and 20-80 thresholds: a 0.2041233 ns full ramp, 0.5 fF on Q
vpwr vpwr 0 1.8
vrst rst 0 pwl(0 0 0.3n 0 0.35n 1.8)
vd d 0 1.8
vclk clk 0 pwl(0 0 2n 0 2.2041233n 1.8 5n 1.8 5.2041233n 0)
xdut clk d rst 0 0 vpwr vpwr q sky130_fd_sc_hd__dfrtp_1
cq q 0 0.0005p

.control
set num_threads=1
save v(q) i(vclk)
tran 0.1p 7n 0 0.1p
meas tran q_rise integ i(vclk) from=2n to=2.2041233n
meas tran q_fall integ i(vclk) from=5n to=5.2041233n
meas tran q_end find v(q) at=6.9n
let rise_ff = -q_rise / 1.8 * 1e15
let fall_ff = q_fall / 1.8 * 1e15
echo "second rise_ff=$&rise_ff fall_ff=$&fall_ff q_end_v=$&q_end"
.endc
.end
