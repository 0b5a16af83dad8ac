# Read one Liberty file and report its arcs

set path $::env(PINOR_LIBERTY)
puts "reading $path"
read_liberty $path

foreach cell [get_lib_cells */*] {
  set name [get_full_name $cell]
  puts "cell [get_name $cell]"
  report_lib_cell $name
  foreach pin [get_lib_pins $name/*] {
    puts "pin [get_name $pin] clock [get_property $pin is_register_clock]"
  }
}
puts "PINOR_LIBERTY_READ"
