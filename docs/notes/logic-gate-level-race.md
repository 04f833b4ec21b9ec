<!-- ===================================================================
     logic-gate-level-race.md : outputs read on the edge that sets them
     =================================================================== -->
# Logic bench: outputs read on TS_VALID's edge

## Failure

The self-checking bench passed on the RTL but not on the synthesised netlist, where its reads of
`TS_VALID`, `TS_OFFSET` and `CAL` raced the output registers.

## Cause

The bench read the outputs on the rclk edge at which the output registers change. The kit's cell
models have no delays, so in the gate-level run the registers and the bench's read fall in the same
time step, and the order in which Icarus ran them decided what was read.

## Fix

The bench reads the outputs mid-cycle, on rclk's falling edge while `TS_VALID` is high, as a receiver
clocked on the rising edge would see them settled. The same bench then passes on RTL and netlist.
