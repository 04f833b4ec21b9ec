<!-- ===================================================================
     logic-cosim-reset.md : reset and clock edges through the bridges
     =================================================================== -->
# conv_ctrl: no reset at time zero and doubled edges under d_cosim

## Failure

Run in ngspice through d_cosim, the logic left its registers unknown from the start, and clocked
registers took two rising edges where the analog clock had one.

## Cause

Icarus sees no edge on a signal that is low from time zero, so an asynchronous reset held low from
the start never acts. The threshold bridges feed the logic x while an analog signal lies between
their thresholds, so a clean 0-1 transition arrives as 0-x-1, and Icarus counts both 0-x and x-1 as
rising edges.

## Fix

The cosim wrapper (`rtl/conv_ctrl_cosim.sv`) holds the reset input high for the first picosecond,
so a low `lrst_n` falls then, and passes clocks and the reset as `=== 1'b1`, so x reads as low and
each transition is one edge. `conv_ctrl` itself is unchanged and sees only clean levels.
