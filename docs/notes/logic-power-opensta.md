<!-- ===================================================================
     logic-power-opensta.md : OpenSTA's Liberty power on gated logic
     =================================================================== -->
# Logic power: three OpenSTA counting errors

## Failure

The first Liberty power figures of the conversion logic from OpenSTA's `report_power` counted energy
that the run's activity did not contain.

## Cause

Three behaviours of OpenSTA, each seen on the kit's typical Liberty:

- A pin's internal_power group without a `when` is counted in every state, on top of the
  conditional groups of the same pin. In Liberty it is the default for the states that no `when`
  names. The flip-flop's clock pin has both kinds, so every clock edge was charged twice.
- A pin in a clock's network is charged at that clock's full rate, whatever its own activity, so
  every register behind a clock gate was charged as if it were clocked each cycle.
- With the bank gate `gb` declared as a clock (bank B's counter capture is clocked by it), the data
  gated by `gb` counted as clock network and took `gb`'s full rate.

## Fix

`flow/logic_power.py` gives each unconditional internal_power group of an input pin the complement of
that pin's conditions as its `when`, in a run-time copy of the Liberty. It replays the run's inputs
on the netlist in Icarus and reads every pin's own activity from that dump, and creates the clocks
virtual (for their period only), so that no pin is charged through a clock network. Its tests hold
the figure to the clock-pin energy typed from the Liberty for eight flops at two clock rates.
