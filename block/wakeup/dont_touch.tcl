# Wake-up counter dont_touch marks

# Mark the library cells that the RTL places. Synthesis names its own cells from an underscore, and
# those stay free for the resizer.
set marked 0
foreach inst [get_cells *] {
  if { [string match rulv_* [get_property $inst ref_name]] && ![string match _* [get_name $inst]] } {
    set_dont_touch $inst
    incr marked
  }
}
if { $marked == 0 } {
  error "dont_touch: the netlist holds no rulv instance of the RTL"
}
puts "dont_touch: $marked rulv instances"

# Mark the nets between the ports and their own rulv cells, so that buffer_ports puts no rulv_buf_2
# ahead of the Schmitt input, whose window would then follow the buffer's amplified noise, nor ahead of
# an hvt inverter on limit, which would leak more than the hvt inverters save.
set names {sense wake}
for {set bit 0} {$bit < 8} {incr bit} {
  lappend names "limit\[$bit\]"
}
foreach name $names {
  set nets [get_nets $name]
  if { [llength $nets] != 1 } {
    error "dont_touch: net $name matches [llength $nets] nets"
  }
  set_dont_touch $nets
  puts "dont_touch: net $name"
}
