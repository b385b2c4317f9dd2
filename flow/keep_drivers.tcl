# every output port has one driver of its own from synthesis, the cell the benches simulate
foreach port [all_outputs] {
  set net [get_nets [get_name $port]]
  set_dont_touch $net
  set_dont_touch [get_cells -of_objects $net]
}
