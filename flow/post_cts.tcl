# Port budgets follow the built tree, so the constraints are read again
# before the setup and hold repair that the stock step was told to skip.
set ::clock_tree_built 1
read_sdc $::env(SINC3_SDC_FILE)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
