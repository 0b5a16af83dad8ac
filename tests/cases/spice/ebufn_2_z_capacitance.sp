* second deck: hd ebufn_2 pin Z capacitance with the driver off, A low and A high, bare and with 10 fF added, charge through sense sources over the ramp alone, each edge from its own DC start
.lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 25
.option method=gear reltol=1e-7

* index 0.122474 ns with derate 1.0 and 20-80 thresholds: a 0.2041233 ns full ramp on Z; TE_B high
vpwr vpwr 0 1.8
vte te 0 1.8
va a 0 0
vs drive 0 pwl(0 0 0.1n 0 0.3041233n 1.8)
* copy 1: nothing else on Z
vsense1 drive z1 0
x1 a te 0 0 vpwr vpwr z1 sky130_fd_sc_hd__ebufn_2
* copy 2: 10 fF from Z to ground
vsense2 drive z2 0
x2 a te 0 0 vpwr vpwr z2 sky130_fd_sc_hd__ebufn_2
cadd z2 0 10f

.control
set num_threads=1
save v(z1) v(z2) i(vsense1) i(vsense2)
* A low, Z rise
tran 0.1p 1n 0 0.1p
meas tran q1 integ i(vsense1) from=0.1n to=0.3041233n
meas tran q2 integ i(vsense2) from=0.1n to=0.3041233n
let a_low_rise_ff = q1 / 1.8 * 1e15
let a_low_rise_with_ff = q2 / 1.8 * 1e15
echo "second a_low_rise_ff=$&a_low_rise_ff a_low_rise_with_ff=$&a_low_rise_with_ff"
destroy all
* A low, Z fall
alter @vs[pwl] = [ 0 1.8 0.1n 1.8 0.3041233n 0 ]
tran 0.1p 1n 0 0.1p
meas tran q1 integ i(vsense1) from=0.1n to=0.3041233n
meas tran q2 integ i(vsense2) from=0.1n to=0.3041233n
let a_low_fall_ff = -q1 / 1.8 * 1e15
let a_low_fall_with_ff = -q2 / 1.8 * 1e15
echo "second a_low_fall_ff=$&a_low_fall_ff a_low_fall_with_ff=$&a_low_fall_with_ff"
destroy all
* A high, Z rise
alter va dc=1.8
alter @vs[pwl] = [ 0 0 0.1n 0 0.3041233n 1.8 ]
tran 0.1p 1n 0 0.1p
meas tran q1 integ i(vsense1) from=0.1n to=0.3041233n
meas tran q2 integ i(vsense2) from=0.1n to=0.3041233n
let a_high_rise_ff = q1 / 1.8 * 1e15
let a_high_rise_with_ff = q2 / 1.8 * 1e15
echo "second a_high_rise_ff=$&a_high_rise_ff a_high_rise_with_ff=$&a_high_rise_with_ff"
destroy all
* A high, Z fall
alter @vs[pwl] = [ 0 1.8 0.1n 1.8 0.3041233n 0 ]
tran 0.1p 1n 0 0.1p
meas tran q1 integ i(vsense1) from=0.1n to=0.3041233n
meas tran q2 integ i(vsense2) from=0.1n to=0.3041233n
let a_high_fall_ff = -q1 / 1.8 * 1e15
let a_high_fall_with_ff = -q2 / 1.8 * 1e15
echo "second a_high_fall_ff=$&a_high_fall_ff a_high_fall_with_ff=$&a_high_fall_with_ff"
.endc
.end
