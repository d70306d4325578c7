# The stock repair after the tree is skipped and runs here instead, once the SDC has been read
# again with propagated clocks and the derate.
source $::env(CLADS_DIR)/flow/reload_sdc.tcl
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
