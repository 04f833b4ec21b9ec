<!-- ===================================================================
     logic-slow-corner.md : the low-power search at the slow corner
     =================================================================== -->
# conv_ctrl: single-cycle search too slow at the slow corner

## Failure

The first low-power version read a history entry, decoded it, compared it with S_A and chose the
next step in one cycle. On OpenSTA at the slow Liberty corner (1.08 V, 125 C) with a 5% derate and
ideal clocks, before placement, that path took about 7 ns of the 4 ns rclk cycle (-3.2 ns), the
two-subtraction divider step 6.5 ns, and gated-clock enables that depended on the comparison missed
their clock gating check (due before rclk falls) by 2.9 ns. The original logic stood at -0.23 ns.

## Cause

A decode of the circular code, a subtraction and a choice do not fit one slow cycle, and an OR clock
gate needs its enable settled within the high half of the cycle.

## Fix

Each read is decoded into a register of its own and compared on the next cycle, every choice and
every clock enable comes from registered results, S_A is registered at the stamp, the read port is
a one-hot register, the fine state comes from a table of the 512 voted codes, the divider sets the
remainder against D, 2D and 3D at once, and the nearer sample is found from the differences. In the
same estimate the logic now stands at -0.31 ns on rclk, +0.09 ns on the clock gating checks and
+0.52 ns on div, and meets hold at the fast corner (+0.12 ns); its worst path still runs through a
17-load node, which the flow has to buffer under the Liberty's fanout limit of 8. History entries are
written on rclk's falling edge and read at least 1.5 cycles later: the flow must carry a two-cycle
setup exception from the entries' code registers (clocks `g_entry[*].code_clk`) to the decoded
sample registers, without which the estimate is -1.17 ns. The pipeline costs about 10 pJ a hit.

## Since calibration runs in frames

`make logic-sta` runs the same estimate (`tests/logic/sta_estimate.tcl`: OpenSTA, slow Liberty
1.08 V 125 C for setup and fast 1.32 V -40 C for hold, 5% derate, ideal clocks, rclk 4 ns, div
1.95 ns, before placement) with no exception: rclk setup +0.08 ns (worst at the span X of a
stamp), clock gating checks +0.26 ns, div +0.45 ns, hold +0.12 ns. No history is
left, so no multicycle path is needed (see `logic-stage-timing.md`). The reset's recovery
(group `asynchronous`) stands at -2.44 ns, -5.54 ns before: `rst_n` drives about 300 reset pins
unbuffered and is released while rclk is high, half a cycle before the falling-edge registers; the
flow's buffer tree for that net has about 2 ns to meet it.
