# Timing repair after the clock tree, with port delays taken from the built tree
set ::clock_tree_built 1
read_sdc $::env(TRIM_SDC_FILE)

# Estimate again, since the SDC's set_load is not seen until parasitics are refreshed
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
