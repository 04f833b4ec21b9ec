# =====================================================================
# synth.tcl : conv_ctrl to sg13g2_stdcell gates with Yosys
# =====================================================================
# yosys -c flow/synth.tcl, from the project root; OUT overrides the netlist path

set lib_dir $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set liberty $lib_dir/sg13g2_stdcell_typ_1p20V_25C.lib
set netlist build/logic/conv_ctrl.syn.v
if {[info exists ::env(OUT)]} { set netlist $::env(OUT) }

# ---------------------------------------------------------------------
# Read and check
# ---------------------------------------------------------------------

yosys read_liberty -lib $liberty
yosys read_verilog -sv rtl/conv_ctrl.sv
yosys hierarchy -check -top conv_ctrl
yosys proc

# the one latch is the enable latch of the gate that takes bank B on bank
# A's closing; no other process may infer one
yosys select -assert-none t:\$adlatch t:\$dlatchsr
yosys select -assert-count 1 t:\$dlatch
yosys select -assert-count 1 conv_ctrl_latch_gate/t:\$dlatch

# flatten leaves the kept cells (input pass gates, clock gates) whole
# until they are mapped, so that no optimisation moves a bank input or a
# clock past them
yosys flatten

# ---------------------------------------------------------------------
# Generic synthesis; clock gates are in the RTL, from plain cells
# ---------------------------------------------------------------------

yosys synth -top conv_ctrl -noshare
yosys opt_clean

# the library's flop has an active-low reset and a rising clock; its
# latch is transparent while the gate is high
yosys dfflegalize -cell \$_DFF_PN0_ 01 -cell \$_DLATCH_P_ x -mince 99999
# one clock inverter a net, not one a register
yosys opt_merge

# ---------------------------------------------------------------------
# Map to the library
# ---------------------------------------------------------------------

yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty -D 4000

# the kept cells are mapped: one flat netlist
yosys setattr -mod -unset keep_hierarchy
yosys flatten
yosys opt_clean
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys setundef -zero
yosys opt_clean -purge

yosys check -assert
yosys select -assert-none t:\$_DLATCH_* t:\$_DFF_*
yosys select -assert-count 1 t:sg13g2_dlhq_1
# none of the kit's dont_use cells
yosys select -assert-none t:sg13g2_lgcp_1 t:sg13g2_slgcp_1 t:sg13g2_sdfbbp_1 t:sg13g2_sighold t:sg13g2_dfrbp_2
yosys stat -liberty $liberty

file mkdir [file dirname $netlist]
yosys write_verilog -noattr -noexpr -nohex -nodec $netlist
