# Timing repair after the tree, with the port budgets counted from the built tree
set ::clock_tree_built 1
read_sdc $::env(LHS_SDC_FILE)

source [file join [file dirname [info script]] tie_padding.tcl]
repair_timing_helper
detailed_placement
