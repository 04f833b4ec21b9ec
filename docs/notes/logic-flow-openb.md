<!-- ===================================================================
     logic-flow-openb.md : bank B's reopening late behind the clock tree
     =================================================================== -->
# conv_ctrl: openb reached the core too late once the clock tree was built

## Failure

With every gate one cell from `rclk` (`logic-flow-clock-gates.md`), the stock flow (`make flow`,
slow Liberty 1.08 V 125 C, 5% derate) met every path after the tree but one: `openb` left the logic
1.82 to 1.86 ns after `rclk` fell, where bank B has to be open for a latch's tracking time before
the next rising edge closes it (`flow/conv_ctrl.sdc`: at most 1.2 ns after the fall, from the core
opening bank B 0.54 ns later after `openb` than it closes it after `REFCLK` at ss, and the latch's
0.22 ns at ss). Slack -0.66 ns after the tree (run of 20:04), -0.62 ns with the change below to the
open gate alone (run of 20:20, stopped after the tree). The pre-placement estimate of `make
logic-sta`, with ideal clocks, had `openb` at 0.82 to 1.02 ns.

## Cause

- The tree builder balanced `phase[0]`'s clock gate, which drives one register, against gates whose
  own subtrees have two buffer levels: it put four delay buffers (0.45 ns at slow) ahead of it, so
  its clock came 0.92 to 1.00 ns after the fall at `rclk`.
- Behind the register, an XNOR and an AND-OR (the reset terms) came before the output buffer:
  0.40 ns at slow.
- The window itself is narrow. Bank B is read by registers whose clock arrives about 1.0 ns after
  the fall at slow (0.49 ns at fast), and may reopen only after them (W5); the register that
  reopens it has to sit on the same tree.

## Fix

- The falling-edge parity now selects last (`conv_ctrl_open`, `conv_ctrl_select`): one `mux2`
  between two levels that settle while `rclk` is high. The logic is the same (`make logic-bench`:
  0 failures).
- The tree builder adds no delay buffers and does not count the subtrees behind gates
  (`-delay_buffer_derate 0 -no_insertion_delay` in `flow/orfs.mk`); the timing repair after the tree
  fixes the hold paths that the balance would have covered. `openb` then stood at -0.27 ns after the
  tree (trial to the tree stage, 20:23).
- Synthesis for area (`ABC_AREA = 1`): 60,800 um2 of cells before placement against 66,100, a
  smaller tree, and `openb` at +0.003 ns after the tree (trial to the tree stage, 20:36), -0.016 ns
  after the repair with global routing (run of 20:37, stopped in detailed routing).
- The phase's low bit, which flips on every falling edge, had a clock gate that never held: it is
  now a register on `rclk` itself, on the tree's register branch (0.53 ns to its clock pin at slow,
  against 0.65 ns through the gate), and its select is two NANDs: `openb` at +0.022 ns after the
  tree (trial, 20:43), 1.19 ns after the fall.

Routed (`make flow`, 2026-12-22 20:45 to 20:58, 12.5 CPU minutes): setup +0.06 ns, with `openb`
1.14 ns after the fall the worst path; hold +0.06 ns; the reset's recovery +0.61 ns (-2.44 ns before
placement, where `rst_n` drove about 300 pins unbuffered); no DRC or antenna violation; 70,277 um2 of
cells at 55% of the core. The power that the flow's final report prints (14.3 mW slow, 22.0 mW fast)
takes its default switching activity on every net, not the logic's: the logic's power is
`make logic-power`'s.
