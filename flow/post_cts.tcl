# After the clock tree: read the SDC again on the built tree (propagated clocks, port delays),
# then repair setup and hold at both corners and legalise.
set ::clock_tree_built 1
source $::env(BAGLIN_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
