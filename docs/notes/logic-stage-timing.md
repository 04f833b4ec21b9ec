<!-- ===================================================================
     logic-stage-timing.md : frame and stamp stages at the slow corner
     =================================================================== -->
# conv_ctrl: choices ahead of adders at the slow corner

## Failure

In the estimate of `make logic-sta` (OpenSTA, slow Liberty 1.08 V 125 C, 5% derate, ideal clocks,
before placement) the first versions of the frame pipeline missed setup on rclk: -1.48 ns where the
divider's load read D through the frame slot that the stamp chose, -0.19 ns where U was chosen
before the sum with D, -0.15 ns at the period count, and -0.05 ns at the divider's load select.

## Cause

- The slot for k was decoded from the stamp's phase and parity (18 and 16 loads, no buffers before
  placement) and selected D ahead of a 13-bit adder; the estimate cannot see that those registers
  were set two cycles before.
- The numerator (8X or 8A) was chosen by the case ahead of the adder that adds D, so the choice and
  the carry came one after the other.
- The period count read both frame states through the newer slot's select, 23 loads.
- The load of a divider was the AND of a token and the turn, driving 22 loads.
- Earlier, stages on the falling edge read registers of the rising edge, half a cycle, and synthesis
  folded the compare trees back into ripple carries.

## Fix

Each stage reads registers of the stage before it a full cycle earlier. The slots for k = m+1, m and
m-1 are registered with the span; 8X + D and 8A + D are formed for both slots straight from
registers, kept apart (`conv_ctrl_add`), and the case and slot choose among them last; the period
count is formed with either slot as the newer and chosen last; each divider has its own load
register. Compare trees are kept cells (`conv_ctrl_at_least`, `conv_ctrl_carry`). The estimate is
now +0.08 ns on rclk with no multicycle exception.
