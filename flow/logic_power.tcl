# =====================================================================
# logic_power.tcl : Liberty power of the synthesised logic, OpenSTA
# =====================================================================
# Run by flow/logic_power.py, which replays the run's inputs on the netlist
# and sets LOGIC_POWER_LIB, _NETLIST, _TOP, _CLOCKS, _VCD and _SCOPE.

read_liberty $::env(LOGIC_POWER_LIB)
read_verilog $::env(LOGIC_POWER_NETLIST)
link_design $::env(LOGIC_POWER_TOP)

source $::env(LOGIC_POWER_CLOCKS)
read_vcd -scope $::env(LOGIC_POWER_SCOPE) $::env(LOGIC_POWER_VCD)

report_power -digits 6
