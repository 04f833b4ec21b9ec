<!-- ===================================================================
     logic-johnson-window.md : jp or jl choice from the fine state
     =================================================================== -->
# conv_ctrl: Johnson window off by half a state

## Failure

The logic picks the Johnson copy jp in a window of nine fine states and jl elsewhere, so that the
copy it reads is never near its own change. The first rule placed the window from the integer state
numbers F. One side of the window then kept only 3.5 states of margin to a change point, below the
4 states of coarse-against-fine capture offset that the logic bench sweeps, so samples at that end
of the sweep could read a Johnson count one ring cycle (18 states) off.

## Cause

A sample in state F lies anywhere in [F, F+1). Measured from F, a window edge looks half a state
farther from the change point than the samples in that state can be.

## Fix

The window is placed about each state's centre, F + 0.5, so both sides kept 4 states or more for a
change 1.5 to 3.5 states after the copy's clock.

Since then the measured zones (jp about 13 to 16.6 states after its clock, jl likewise after c) have
replaced that single lag: `conv_ctrl` takes each zone's earliest and latest F (`JP_ZONE_FIRST`,
`JP_ZONE_LAST`, `JL_ZONE_FIRST`, `JL_ZONE_LAST`, tenths of a state), puts one switch point on the
whole state farthest from both zones in each gap, and places a state's samples by their state's
lower edge, so a switch point's clearance to a zone is what the samples of the states beside it
keep. Elaboration fails below 1.5 states (`make logic-test` checks that it does), and the bench
sweeps coarse-against-fine offsets of -4 to +4 states with the zones moved to match.
