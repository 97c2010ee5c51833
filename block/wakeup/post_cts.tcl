# Wake-up counter constraints after the clock tree

# read the SDC again, now counting from the built tree
set ::clock_tree_built 1
puts "post_cts: reading $::env(WAKEUP_SDC) with the tree built"
source $::env(WAKEUP_SDC)

# repair against the new budgets and legalise
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
