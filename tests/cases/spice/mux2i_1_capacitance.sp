* second deck: hd mux2i_1 pin S capacitance with A0 low and A1 high, charge through a sense source over the input ramp alone, each edge from its own DC start
.lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 25
.option method=gear reltol=1e-7

* index 0.122474 ns with derate 1.0 and 20-80 thresholds: a 0.2041233 ns full ramp; Y loaded with 0.5 fF
vpwr vpwr 0 1.8
va0 a0 0 0
va1 a1 0 1.8
vs drive 0 pwl(0 0 0.1n 0 0.3041233n 1.8)
vsense drive s 0
xdut a0 a1 s 0 0 vpwr vpwr y sky130_fd_sc_hd__mux2i_1
cy y 0 0.0005p

.control
set num_threads=1
save v(y) i(vsense)
tran 0.1p 2n 0 0.1p
meas tran charge integ i(vsense) from=0.1n to=0.3041233n
let rise_ff = charge / 1.8 * 1e15
echo "second rise_ff=$&rise_ff"
destroy all
alter @vs[pwl] = [ 0 1.8 0.1n 1.8 0.3041233n 0 ]
tran 0.1p 2n 0 0.1p
meas tran charge integ i(vsense) from=0.1n to=0.3041233n
let fall_ff = -charge / 1.8 * 1e15
echo "second fall_ff=$&fall_ff"
.endc
.end
