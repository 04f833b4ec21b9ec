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

The window is placed about each state's centre, F + 0.5. The jp window is the nine states
[F0, F0+8] centred between the jp change (1 + lambda) and the jl change (10 + lambda), with
F0 = floor(lambda + 6), so both sides keep 4 states or more for lambda from 1.5 to 3.5 states. Code
bit F0-1 is high in exactly those nine states, so the choice is one voted bit (`WINDOW_BIT`). The
offset sweep of -4 to +4 states passes at every lambda.
