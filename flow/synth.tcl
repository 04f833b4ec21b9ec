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
yosys select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr

# flatten leaves the kept cells (bank hold gates, clock gates) whole until
# they are mapped, so that no optimisation moves a bank input or a clock
# past them
yosys flatten

# ---------------------------------------------------------------------
# Generic synthesis; clock gates are in the RTL, from plain cells
# ---------------------------------------------------------------------

yosys synth -top conv_ctrl
yosys opt_clean

# the library's only flop has an active-low reset and a rising clock
yosys dfflegalize -cell \$_DFF_PN0_ 01 -mince 99999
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
yosys select -assert-none t:\$_DLATCH_*
# none of the kit's dont_use cells
yosys select -assert-none t:sg13g2_lgcp_1 t:sg13g2_slgcp_1 t:sg13g2_sdfbbp_1 t:sg13g2_sighold
yosys stat -liberty $liberty

file mkdir [file dirname $netlist]
yosys write_verilog -noattr -noexpr -nohex -nodec $netlist
