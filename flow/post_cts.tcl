# =====================================================================
# post_cts.tcl : timing repair once the clock tree is built
# =====================================================================
# POST_CTS_TCL of flow/orfs.mk: the SDC is read again with propagated
# clocks, setup and hold are repaired at both corners, and the cells are
# legalised again.

set ::clock_tree_built 1
read_sdc $::env(CONV_CTRL_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
