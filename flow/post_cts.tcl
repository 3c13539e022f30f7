# After the tree: port delays against the registers' mean clock arrival, then the repair that
# SKIP_CTS_REPAIR_TIMING left out.
set ::clock_tree_built 1
read_sdc $::env(FM_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
