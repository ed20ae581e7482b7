source $::env(EUPCRAM_ROOT)/flow/kept.tcl
set_dont_touch [kept_cells]

# port budgets and divided clocks once the tree is built
set ::clock_tree_built 1
read_sdc $::env(EUPCRAM_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
