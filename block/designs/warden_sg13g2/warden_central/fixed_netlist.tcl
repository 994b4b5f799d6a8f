# The central stage has no buffer, so the resizer has nothing to insert, and the mapped netlist
# is placed as written. Its domino clock is one INV_X1 on four CLK pins, which needs no tree.
proc repair_design_helper { } {
  puts "repair_design is not run: the netlist is fixed"
}

proc repair_clock_inverters { } {
  puts "repair_clock_inverters is not run: the netlist is fixed"
}

rename clock_tree_synthesis ""
proc clock_tree_synthesis { args } {
  puts "clock_tree_synthesis is not run: the domino clock is one INV_X1"
}
