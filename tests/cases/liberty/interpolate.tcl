# Report OpenSTA table lookups of the sample cell at given points

set here [file dirname [info script]]
read_liberty $::env(PINOR_LIBERTY)
read_verilog [file join $here sample_nand2.v]
link_design top

# Look up every arc from A at each slew and load pair
foreach {slew load} $::env(PINOR_POINTS) {
  set_input_transition $slew [get_ports {a b}]
  set_load $load [get_ports y]
  puts "PINOR_POINT $slew $load"
  report_dcalc -from u1/A -to u1/Y -digits 8
}
puts "PINOR_INTERPOLATE_DONE"
