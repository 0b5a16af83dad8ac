* second deck: hd nand3_2, A to Y with B and C high, one point, each edge from its own DC start
.lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 25
.option method=gear reltol=1e-4

* index 0.1224745 ns with derate 1.0 and 20-80 thresholds: a 0.2041242 ns full ramp
vpwr vpwr 0 1.8
vb b 0 1.8
vc c 0 1.8
va a 0 pwl(0 0 0.2n 0 0.4041242n 1.8)
xdut a b c 0 0 vpwr vpwr y sky130_fd_sc_hd__nand3_2
cy y 0 0.0114021900p

.control
set num_threads=1
save v(a) v(y)
tran 1p 3n 0 1p
meas tran fall_delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
meas tran fall_slew trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
echo "second fall_delay=$&fall_delay fall_slew=$&fall_slew"
destroy all
alter @va[pwl] = [ 0 1.8 0.2n 1.8 0.4041242n 0 ]
tran 1p 3n 0 1p
meas tran rise_delay trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
meas tran rise_slew trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
echo "second rise_delay=$&rise_delay rise_slew=$&rise_slew"
.endc
.end
