# Read one Liberty file and list its cells

set path $::env(PINOR_LIBERTY)
puts "reading $path"
read_liberty $path

foreach cell [get_lib_cells */*] {
  puts "cell [get_name $cell]"
}
puts "PINOR_LIBERTY_READ"
