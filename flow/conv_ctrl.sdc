# =====================================================================
# conv_ctrl.sdc : timing constraints of the conversion logic
# =====================================================================
# Read by every stage of the stock OpenROAD flow (flow/orfs.mk). Times in
# ns; each figure below names where it comes from.

current_design conv_ctrl

# ---------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------

# rclk: the 250 MHz reference through its receiver and clock buffer
set clk_period 4.0
create_clock -name rclk -period $clk_period [get_ports rclk]

# div: the prescaler's divide-by-8 at 0.8 x 8 x the ring period of the
# fastest corner (ff, 1.32 V, -40 C: 0.305 ns, as make logic-sta takes it)
create_clock -name div -period 1.95 [get_ports div]

# hitc counts HIT edges (pulses of 1 ns and more); ga, bank A's gate,
# closes on a hit and clocks the coarse count and the late sample. Both
# are asynchronous to rclk: the logic reads their registers through
# synchronisers or at least 1.5 cycles after the hit is seen.
create_clock -name hitc -period 2.0 [get_ports hitc]
create_clock -name ga -period 4.0 [get_ports ga]

set_clock_groups -asynchronous -group {rclk} -group {div} -group {hitc} -group {ga}

# 5% derate on every delay: late paths 5% slower, early ones 5% faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# ---------------------------------------------------------------------
# Bank B: closed on rclk's rising edge, captured on its falling edge,
# reopened by openb after the capture (the loop through the core)
# ---------------------------------------------------------------------

# Latest settling of a bank-B output after the rising edge that closes
# the bank (gate driver and latch at ss), with the skew between rclk and
# gb at the core: the capture on the falling edge has the rest
set bank_settle 1.0
set_input_delay -max $bank_settle -clock rclk [get_ports {qb[*] jb[*]}]

# W5 and W17, earliest change: openb leaves the logic no earlier than
# open_early after rclk falls (checked below on openb), and the core
# takes at least core_min through the logic-to-core buffer, the gate
# driver's opening and a latch going transparent at ff. The capture
# registers' hold and clock insertion must fit in the sum.
set open_early 0.30
set core_min   0.10
set_input_delay -min [expr {$open_early + $core_min}] -clock rclk -clock_fall -add_delay \
  [get_ports {qb[*] jb[*]}]
set_output_delay -min [expr {-$open_early}] -clock rclk -clock_fall [get_ports openb]

# W17, latest opening: at ss the core opens bank B 0.54 ns later after
# openb than it closes it after REFCLK (tdc deck with openb 0.9 ns after
# rclk falls: open 0.56 ns of the 2 ns half cycle), and a latch follows
# its input 0.22 ns after it opens (latch bench, tq at ss); 0.76 ns in
# all before the next rising edge, rounded up
set open_late 0.80
set_output_delay -max $open_late -clock rclk -add_delay [get_ports openb]

# ---------------------------------------------------------------------
# Bank A: closed by the hit, read at the falling edge 1.5 cycles after
# the rising edge that sees the hit; opena opens it within a cycle
# ---------------------------------------------------------------------

set_input_delay -max $bank_settle -clock rclk [get_ports {qa[*] ja[*]}]
set_input_delay -min 0 -clock rclk [get_ports {qa[*] ja[*]}]
set_multicycle_path -setup 2 -from [get_ports {qa[*] ja[*]}]
set_multicycle_path -hold 1 -from [get_ports {qa[*] ja[*]}]
set_output_delay -max 1.0 -clock rclk [get_ports opena]
set_output_delay -min 0 -clock rclk [get_ports opena]

# gb is not read: bank B's closing is rclk's rising edge
set_false_path -from [get_ports gb]

# ---------------------------------------------------------------------
# Reset and outputs toward the switch
# ---------------------------------------------------------------------

# lrst_n falls and rises asynchronously (the enable buffer): rclk's
# registers leave reset through the two-stage synchroniser, whose output
# rst_n is timed; the div and hitc counters are held with the prescaler
# and the receivers and start after it
set_false_path -from [get_ports lrst_n]

# TS_VALID, TS_OFFSET, CAL, READY and MISS are read on rclk's next rising
# edge: a fifth of the cycle to the reader, as the stock designs allow
set_output_delay -max 0.8 -clock rclk [get_ports {TS_VALID TS_OFFSET[*] CAL[*] READY MISS[*]}]
set_output_delay -min 0 -clock rclk [get_ports {TS_VALID TS_OFFSET[*] CAL[*] READY MISS[*]}]

# TS_OFFSET and CAL come from the quotient digits and D, written on
# falling edges up to k+11.5; TS_VALID rises on k+12 and the reader takes
# them with it on k+13, so paths from the falling edge have 1.5 cycles
set_multicycle_path -setup 2 -fall_from [get_clocks rclk] -to [get_ports {TS_OFFSET[*] CAL[*]}]
set_multicycle_path -hold 1 -fall_from [get_clocks rclk] -to [get_ports {TS_OFFSET[*] CAL[*]}]

# Edges from the core's buffers, loads of the logic-to-core buffers
set_input_transition 0.15 [all_inputs]
set_load 0.01 [all_outputs]
