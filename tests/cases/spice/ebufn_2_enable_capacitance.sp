* second deck: hd ebufn_2 pin TE_B capacitance with A low and A high, charge through a sense source over the input ramp alone, each edge from its own DC start
.lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 25
.option method=gear reltol=1e-7

* index 0.122474 ns with derate 1.0 and 20-80 thresholds: a 0.2041233 ns full ramp; Z loaded with 3.2537 fF
vpwr vpwr 0 1.8
va a 0 0
vs drive 0 pwl(0 0 0.1n 0 0.3041233n 1.8)
vsense drive te 0
xdut a te 0 0 vpwr vpwr z sky130_fd_sc_hd__ebufn_2
cz z 0 0.0032537p
* Z hold: switch closed at DC, open from 0.04 ns, before the ramp
vhold hold 0 1.8
vhc hc 0 pwl(0 0 0.02n 0 0.04n 0)
shold z hold hc 0 swhold
.model swhold sw vt=0.9 vh=0.1 ron=1 roff=1e12

.control
set num_threads=1
save v(te) v(z) i(vsense)
* A low, TE_B rise: Z driven low at DC, hold open
tran 0.1p 1n 0 0.1p
meas tran charge integ i(vsense) from=0.1n to=0.3041233n
let a_low_rise_ff = charge / 1.8 * 1e15
echo "second a_low_rise_ff=$&a_low_rise_ff"
destroy all
* A low, TE_B fall: Z held at VDD until the hold opens
alter @vs[pwl] = [ 0 1.8 0.1n 1.8 0.3041233n 0 ]
alter @vhc[pwl] = [ 0 1.8 0.02n 1.8 0.04n 0 ]
tran 0.1p 1n 0 0.1p
meas tran charge integ i(vsense) from=0.1n to=0.3041233n
let a_low_fall_ff = -charge / 1.8 * 1e15
echo "second a_low_fall_ff=$&a_low_fall_ff"
destroy all
* A high, TE_B rise: Z driven high at DC, hold open
alter va dc=1.8
alter vhold dc=0
alter @vs[pwl] = [ 0 0 0.1n 0 0.3041233n 1.8 ]
alter @vhc[pwl] = [ 0 0 0.02n 0 0.04n 0 ]
tran 0.1p 1n 0 0.1p
meas tran charge integ i(vsense) from=0.1n to=0.3041233n
let a_high_rise_ff = charge / 1.8 * 1e15
echo "second a_high_rise_ff=$&a_high_rise_ff"
destroy all
* A high, TE_B fall: Z held at ground until the hold opens
alter @vs[pwl] = [ 0 1.8 0.1n 1.8 0.3041233n 0 ]
alter @vhc[pwl] = [ 0 1.8 0.02n 1.8 0.04n 0 ]
tran 0.1p 1n 0 0.1p
meas tran charge integ i(vsense) from=0.1n to=0.3041233n
let a_high_fall_ff = -charge / 1.8 * 1e15
echo "second a_high_fall_ff=$&a_high_fall_ff"
.endc
.end
