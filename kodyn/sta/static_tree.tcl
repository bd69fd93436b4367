# Static tree timing

# Read the kit corner and the tree
read_liberty $::env(TREE_LIBERTY)
read_verilog $::env(TREE_NETLIST)
link_design $::env(TREE_TOP)

# Drive every input and load the output
set_input_transition $::env(TREE_SLEW) [all_inputs]
set_load $::env(TREE_LOAD) [all_outputs]

# Report the latest path from each edge of each input
foreach port [all_inputs] {
  set name [get_full_name $port]
  foreach edge {rise fall} {
    puts "path $name $edge"
    report_checks -unconstrained -path_delay max -${edge}_from $port -to [all_outputs] \
      -fields {slew cap input_pins} -digits 6
  }
}
