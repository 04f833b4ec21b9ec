# =====================================================================
# logic.mk : conversion logic build, synthesis and testbenches
# =====================================================================
# Included from the top Makefile; paths are from the project root.

IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys
PYTHON   ?= python3

LOGIC_RTL   := rtl/conv_ctrl.sv
LOGIC_COSIM := rtl/conv_ctrl_cosim.sv
LOGIC_BENCH := tests/logic/core_model.sv tests/logic/tb_conv_ctrl.sv
LOGIC_RESET := tests/logic/tb_reset.sv
LOGIC_POWER := tests/logic/core_model.sv tests/logic/tb_power.sv

# hits per microsecond of the power runs
LOGIC_POWER_RATES := 0 5 15

LOGIC_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v \
               $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v

.PHONY: logic synth logic-bench logic-test logic-test-netlist logic-power logic-sta

# ---------------------------------------------------------------------
# d_cosim image (Icarus); +vcd in sim_args dumps conv_ctrl.vcd
# ---------------------------------------------------------------------

logic: build/rtl/conv_ctrl.vvp

build/rtl/conv_ctrl.vvp: $(LOGIC_RTL) $(LOGIC_COSIM)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ -s conv_ctrl_cosim $^

# ---------------------------------------------------------------------
# Gates on sg13g2_stdcell, typical Liberty
# ---------------------------------------------------------------------

synth: build/logic/conv_ctrl.syn.v

build/logic/conv_ctrl.syn.v: $(LOGIC_RTL) flow/synth.tcl
	@mkdir -p $(@D)
	$(YOSYS) -q -l build/logic/synth.log -c flow/synth.tcl

# ---------------------------------------------------------------------
# Testbenches: failures and checks, then reset_unknowns
# ---------------------------------------------------------------------

# logic-bench prints the figures that sign-off judges, and fails only when a
# bench did not run to its end; logic-test also fails on any failed check
logic-bench: build/logic/tb_conv_ctrl.vvp build/logic/tb_reset.vvp logic-zone-check
	$(VVP) -n build/logic/tb_conv_ctrl.vvp > build/logic/tb_conv_ctrl.log
	$(VVP) -n build/logic/tb_reset.vvp > build/logic/tb_reset.log
	@grep -h -E '^[a-z_]+ = ' build/logic/tb_conv_ctrl.log build/logic/tb_reset.log
	@grep -q -E '^failures = [0-9]+$$' build/logic/tb_conv_ctrl.log
	@grep -q -E '^reset_unknowns = [0-9]+$$' build/logic/tb_reset.log

logic-test: logic-bench
	@grep -q '^failures = 0$$' build/logic/tb_conv_ctrl.log
	@grep -q '^reset_unknowns = 0$$' build/logic/tb_reset.log

# The zone check elaborates with jl's zone ending 2.0 states before its
# switch point and must fail at 1.0 (jp 14.0 to 17.6, jl from 4.5)
ZONE_CHECK := -Pconv_ctrl.JP_ZONE_FIRST=140 -Pconv_ctrl.JP_ZONE_LAST=176 -Pconv_ctrl.JL_ZONE_FIRST=45
.PHONY: logic-zone-check
logic-zone-check:
	@$(IVERILOG) -g2012 -o /dev/null -s conv_ctrl $(ZONE_CHECK) -Pconv_ctrl.JL_ZONE_LAST=100 $(LOGIC_RTL) || \
	  { echo "zones 2.0 states from a switch point do not elaborate"; exit 1; }
	@! $(IVERILOG) -g2012 -o /dev/null -s conv_ctrl $(ZONE_CHECK) -Pconv_ctrl.JL_ZONE_LAST=110 $(LOGIC_RTL) 2> /dev/null || \
	  { echo "zones 1.0 state from a switch point elaborate"; exit 1; }

build/logic/tb_conv_ctrl.vvp: $(LOGIC_RTL) $(LOGIC_BENCH)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ -s tb_conv_ctrl $^

build/logic/tb_reset.vvp: $(LOGIC_RTL) $(LOGIC_RESET)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ -s tb_reset $^

# ---------------------------------------------------------------------
# The same testbenches on the synthesised netlist (kit cell models)
# ---------------------------------------------------------------------

logic-test-netlist: build/logic/tb_conv_ctrl_gates.vvp build/logic/tb_reset_gates.vvp
	$(VVP) -n build/logic/tb_conv_ctrl_gates.vvp +netlist > build/logic/tb_conv_ctrl_gates.log
	$(VVP) -n build/logic/tb_reset_gates.vvp > build/logic/tb_reset_gates.log
	@grep -h -E '^[a-z_]+ = ' build/logic/tb_conv_ctrl_gates.log build/logic/tb_reset_gates.log
	@grep -q '^failures = 0$$' build/logic/tb_conv_ctrl_gates.log
	@grep -q '^reset_unknowns = 0$$' build/logic/tb_reset_gates.log

# Icarus warns at every specify block of the cell models: kept in a log
build/logic/tb_conv_ctrl_gates.vvp: build/logic/conv_ctrl.syn.v $(LOGIC_BENCH)
	$(IVERILOG) -g2012 -DNETLIST -o $@ -s tb_conv_ctrl $< $(LOGIC_CELLS) $(LOGIC_BENCH) 2> $@.log || { cat $@.log; exit 1; }

build/logic/tb_reset_gates.vvp: build/logic/conv_ctrl.syn.v $(LOGIC_RESET)
	$(IVERILOG) -g2012 -o $@ -s tb_reset $< $(LOGIC_CELLS) $(LOGIC_RESET) 2> $@.log || { cat $@.log; exit 1; }

# ---------------------------------------------------------------------
# Timing estimate before placement: setup at slow, hold at fast
# ---------------------------------------------------------------------

# div at 0.8 x 8 x the ff-corner ring period
LOGIC_DIV_NS ?= 1.95
LOGIC_LIB    := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

logic-sta: build/logic/conv_ctrl.syn.v tests/logic/sta_estimate.tcl
	LIBERTY=$(LOGIC_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib NETLIST=$< DIV_NS=$(LOGIC_DIV_NS) CHECK=max \
	  sta -no_init -exit tests/logic/sta_estimate.tcl > build/logic/sta_setup_slow.txt
	LIBERTY=$(LOGIC_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib NETLIST=$< DIV_NS=$(LOGIC_DIV_NS) CHECK=min \
	  sta -no_init -exit tests/logic/sta_estimate.tcl > build/logic/sta_hold_fast.txt
	@grep -q 'slack' build/logic/sta_setup_slow.txt && grep -q 'slack' build/logic/sta_hold_fast.txt
	@sed -n '/^max_delay/,/^Startpoint/p' build/logic/sta_setup_slow.txt | grep -E '^(max_delay|_|[a-z])' | grep -v Startpoint
	@sed -n '/^min_delay/,/^Startpoint/p' build/logic/sta_hold_fast.txt | grep -E '^(min_delay|_|[a-z])' | grep -v Startpoint

# ---------------------------------------------------------------------
# Liberty power of the netlist at steady hit rates, banks transparent
# ---------------------------------------------------------------------

# energy a hit from the runs at 0 and 15 hits/us
logic-power: $(foreach rate,$(LOGIC_POWER_RATES),build/logic/power_$(rate).txt)
	@cat $^
	@awk -F' = ' '/_0_per_us/ {p0 = $$2} /_15_per_us/ {p15 = $$2} \
	  END {printf "logic_pj_per_hit = %.1f\n", (p15 - p0) / 15 * 1000}' $^

build/logic/tb_power.vvp: $(LOGIC_RTL) $(LOGIC_POWER)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ -s tb_power $^

# the run dumps from time zero; the figure covers its window only
build/logic/power_%.txt: build/logic/tb_power.vvp build/logic/conv_ctrl.syn.v flow/logic_power.py flow/logic_power.tcl
	$(VVP) -n build/logic/tb_power.vvp +rate=$* +vcd=build/logic/power_$*.vcd > build/logic/power_$*.log
	@grep -q '^miss = 0$$' build/logic/power_$*.log || { echo "power run at $* hits/us missed hits"; exit 1; }
	$(PYTHON) flow/logic_power.py build/logic/power_$*.vcd \
	  $$(sed -n 's/^window_ns = //p' build/logic/power_$*.log) \
	  --skip-ns $$(sed -n 's/^skip_ns = //p' build/logic/power_$*.log) > build/logic/power_$*.out
	@sed -n 's/^logic_mw = /logic_mw_$*_per_us = /p' build/logic/power_$*.out > $@
	@test -s $@

# ---------------------------------------------------------------------
# The stock OpenROAD flow (ORFS, ihp-sg13g2): synthesis to detailed
# routing, slow and fast Liberty with a 5% derate; prints its figures
# ---------------------------------------------------------------------

FLOW_SOURCES := $(LOGIC_RTL) flow/flow.sh flow/orfs.mk flow/conv_ctrl.sdc flow/post_cts.tcl \
                flow/tracks.tcl flow/fastroute.tcl flow/flow_figures.py

.PHONY: flow
flow: build/flow/figures.txt
	@cat $<

build/flow/figures.txt: $(FLOW_SOURCES)
	@mkdir -p $(@D)
	flow/flow.sh > $@.tmp
	@mv $@.tmp $@
