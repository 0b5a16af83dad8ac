* second deck: hd nand3_2, A to Y with B and C high, one point at several settings, each edge from its own DC start
.lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 25
.option reltol=1e-6

* index 1.5 ns with derate 1.0 and 20-80 thresholds: a 2.5 ns full ramp, which each run moves to its own start
vpwr vpwr 0 1.8
vb b 0 1.8
vc c 0 1.8
va a 0 pwl(0 0 1p 0 2.501n 1.8)
xdut a b c 0 0 vpwr vpwr y sky130_fd_sc_hd__nand3_2
cy y 0 0.0005p

.control
set num_threads=1
save v(a) v(y)
{runs}
.endc
.end
