* second deck: hd ebufn_2 disable arc TE_B to Z, 0->Z and 1->Z, load and 50k pull on Z, each edge from its own DC start
.lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 25
.option method=gear reltol=1e-7

* index 0.650743 ns with derate 1.0 and 20-80 thresholds: a 1.0845717 ns full ramp
vpwr vpwr 0 1.8
va a 0 0
vte te 0 pwl(0 0 0.1n 0 1.1845717n 1.8)
xdut a te 0 0 vpwr vpwr z sky130_fd_sc_hd__ebufn_2
* Z load 5.90717 fF, 50k pull to the rail opposite to the driven level
cz z 0 0.00590717p
rpull z pull 50k
vpull pull 0 1.8

.control
set num_threads=1
save v(te) v(z)
* 0->Z: A low, pull to VDD
tran 0.1p 3.5n 0 0.1p
meas tran tte when v(te)=0.9 rise=1
meas tran zs find v(z) at=0.1n
let z10 = zs + 0.18
let z2 = zs + 0.036
let z8 = zs + 0.144
meas tran tz10 when v(z)=$&z10 rise=1
meas tran tz2 when v(z)=$&z2 rise=1
meas tran tz8 when v(z)=$&z8 rise=1
let rise_delay_ps = (tz10 - tte) * 1e12
let rise_transition_ps = (tz8 - tz2) * 1e12
let rise_start_v = zs
echo "second rise_delay_ps=$&rise_delay_ps rise_transition_ps=$&rise_transition_ps rise_start_v=$&rise_start_v"
destroy all
* 1->Z: A high, pull to ground
alter va dc=1.8
alter vpull dc=0
tran 0.1p 3.5n 0 0.1p
meas tran tte when v(te)=0.9 rise=1
meas tran zs find v(z) at=0.1n
let z10 = zs - 0.18
let z2 = zs - 0.036
let z8 = zs - 0.144
meas tran tz10 when v(z)=$&z10 fall=1
meas tran tz2 when v(z)=$&z2 fall=1
meas tran tz8 when v(z)=$&z8 fall=1
let fall_delay_ps = (tz10 - tte) * 1e12
let fall_transition_ps = (tz8 - tz2) * 1e12
let fall_start_v = zs
echo "second fall_delay_ps=$&fall_delay_ps fall_transition_ps=$&fall_transition_ps fall_start_v=$&fall_start_v"
.endc
.end
