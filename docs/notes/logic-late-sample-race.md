<!-- ===================================================================
     logic-late-sample-race.md : late sample clocked twice
     =================================================================== -->
# conv_ctrl: sample k-1 taken again a cycle later on the netlist

## Failure

The synthesised netlist failed 6 checks of the logic bench that the RTL passed: with rclk 120 ps
ahead of bank B, three stamps from sample k-1 were 1.7 to 2.4 LSB off.

## Cause

The late sample of bank B was taken by a gate that pulsed once bank A closed while rclk was low,
and a done flag, reset while bank A was open, ended the pulse. Where bank A closes in rclk's low
phase, the gate's clock and the flag's reset release come from the same edge of `ga`, a recovery
race: on the netlist the flag stayed clear, the gate stayed open, and the next falling edge took
bank B again, the sample of edge m instead of m-1.

## Fix

The late sample is taken on `ga`'s falling edge itself. Bank B still holds sample m-1 then for every
hit that uses the late sample (those between half and three quarters of a period before m), and the
early sample, taken on a falling edge, serves the rest. RTL and netlist pass the same bench.
