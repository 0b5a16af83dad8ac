* second deck: hd nand3_2 pin A capacitance with B and C high, charge through a sense source, each edge from its own DC start
.lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 25
.option method=gear reltol=1e-4

* index 0.01 ns with derate 1.0: a 16.7 ps full ramp; Y loaded with 0.5 fF
vpwr vpwr 0 1.8
vb b 0 1.8
vc c 0 1.8
va drive 0 pwl(0 0 0.1n 0 0.1167n 1.8)
vsense drive a 0
xdut a b c 0 0 vpwr vpwr y sky130_fd_sc_hd__nand3_2
cy y 0 0.0005p

.control
set num_threads=1
save v(y) i(vsense)
tran 1p 1n 0 1p
meas tran charge integ i(vsense) from=0 to=1n
let rise_ff = charge / 1.8 * 1e15
echo "second rise_ff=$&rise_ff"
destroy all
alter @va[pwl] = [ 0 1.8 0.1n 1.8 0.1167n 0 ]
tran 1p 1n 0 1p
meas tran charge integ i(vsense) from=0 to=1n
let fall_ff = -charge / 1.8 * 1e15
echo "second fall_ff=$&fall_ff"
.endc
.end
