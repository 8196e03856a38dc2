# Timing repair once the tree is built. The SDC is read again so that the port delays count
# from the built tree, and ORFS has unset SDC_FILE by this step.
set ::clock_tree_built 1
read_sdc $::env(UMABIAS_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
