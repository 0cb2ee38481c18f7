# Repair after the clock tree

# Read the SDC again first, so that the port delays count from the built tree
set ::clock_tree_built 1
read_sdc $::env(CAL_FSM_SDC)
estimate_parasitics -placement
repair_timing_helper

# Legalise with the tie cells spaced
source [file join [file dirname [info script]] pad_ties.tcl]
detailed_placement
check_placement -verbose
