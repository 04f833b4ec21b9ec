# =====================================================================
# sta_estimate.tcl : conv_ctrl timing estimate before placement, OpenSTA
# =====================================================================
# sta -no_init -exit tests/logic/sta_estimate.tcl, from the project root,
# with LIBERTY and NETLIST set; DIV_NS sets div's period

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design conv_ctrl

# ideal clocks; div is the ring over eight, asynchronous to rclk
create_clock -name rclk -period 4.0 [get_ports rclk]
create_clock -name div -period $::env(DIV_NS) [get_ports div]
set_clock_groups -asynchronous -group rclk -group div

# 5% derate on either side
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# the worst endpoints of each group: rclk and div, the clock gating
# checks, and the reset's recovery (group asynchronous)
report_checks -path_delay $::env(CHECK) -format end -digits 3 -group_path_count 3
report_checks -path_delay $::env(CHECK) -digits 3 -fields {fanout}
