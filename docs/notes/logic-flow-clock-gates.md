<!-- ===================================================================
     logic-flow-clock-gates.md : gated clocks the stock tree builder left bare
     =================================================================== -->
# conv_ctrl: falling-edge clock gates behind a second gate got no clock tree

## Failure

First run of the stock OpenROAD flow (`make flow`, ORFS on ihp-sg13g2, slow and fast Liberty with
a 5% derate, run of 2026-12-22 19:36 to 20:02 UTC, 26 CPU minutes): routed with no DRC or antenna
violation, hold +0.06 ns, but setup -1.69 ns after the flow's own repair (-1.98 ns after the tree,
before it). The worst paths started or ended on registers whose clock came from an AND gate
(`sg13g2_and2_1`) that alone drove up to 26 clock pins: 0.99 ns through the divider's load gate and
1.14 ns through the span gate at the slow corner, where the rest of the tree took 0.45 ns.

## Cause

The falling-edge groups were gated twice: `rclk` through an inverter, then one gate for all stamp
stages (`stamp_clk_n`) or all frame stages (`frame_clk_n`), then a gate per register group. The
stock tree builder (TritonCTS) follows a clock through one gate from its root: it built trees
behind the OR gates on `rclk` (the rising-edge groups), but took the inverter's and the first AND
gate's loads as sinks and left every net behind them to its gate, unbuffered, which repair_design
does not touch on a clock net.

## Fix

Every falling-edge gate now takes `rclk` itself in one cell: NOT rclk AND enable
(`conv_ctrl_fall_gate`, a `nor2b`) for the groups parked low, NOT rclk OR hold
(`conv_ctrl_fall_hold_gate`, a `nand2b`) for the phase count. The stage-wide gates are gone: each
group's enable already implied its stage's busy flag, so the logic is the same cycle by cycle
(`make logic-bench`: 0 failures, reset_unknowns 0), and each gate's input now sees `rclk` every
cycle, about 20 gate inputs more on the tree.
