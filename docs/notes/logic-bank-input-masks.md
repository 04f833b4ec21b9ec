<!-- ===================================================================
     logic-bank-input-masks.md : open-bank toggling inside the logic
     =================================================================== -->
# conv_ctrl: open banks toggled the decoders

## Failure

With the bank inputs masked in the RTL (`qa & ~ga`), the replay with banks transparent while open
still drew 0.3 mW more than with banks that read x, and the highest-power cells were gates fed
straight from `qa`.

## Cause

Synthesis is free to restructure the mask: it merged it into the decoders, so ring-speed toggles of
`qa` reached NOR and OR gates inside them. Where it did keep a first gate, it chose `nor2b` with the
bank bit on the inverted input, whose internal inverter draws about 4 fJ on every toggle.

## Fix

Each bank input meets one gate in a kept cell (`conv_ctrl_hold`, NAND of the bit and the closed
gate), so no optimisation crosses it and the bank bit drives only a plain NAND input, which draws
nothing in Liberty while the output holds. The clock gates are kept cells too (`conv_ctrl_gate`,
`conv_ctrl_fall_gate`, `conv_ctrl_and_gate`), after synthesis had built them all from one shared
`~rclk` inverter. The hierarchy is flattened once the cells are mapped.

Since the bank latches hold their outputs at a fixed level while open, bank A is decoded straight
from `qa`, which changes only as the bank closes and opens. Bank B's bits meet kept AND gates
(`conv_ctrl_pass`) on their way to the taken sample and the early sample, open only in the cycle
that takes them; the clock gates are `conv_ctrl_gate`, `conv_ctrl_and_gate` and
`conv_ctrl_latch_gate`. The late sample, taken as bank A closes at any time, reads `qb` raw: its nine
flops rest with the clock low, where each change of `qb` costs the D pin about 12 fJ, about 23 uW in
all with no hits.
