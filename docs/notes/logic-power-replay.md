<!-- ===================================================================
     logic-power-replay.md : power window cut from the middle of a run
     =================================================================== -->
# Logic power: a replay that never left reset

## Failure

A first power run dumped the logic's inputs from the middle of a steady run, and the replay on the
netlist drew about 2.2 mW with no hits, with clocked registers that should have been idle.

## Cause

The replay starts from the first time in the dump. Cut after the reset, it never resets the
netlist, so registers and clock enables stay unknown and OpenSTA charges their unknown toggles.

## Fix

The run dumps from time zero and `flow/logic_power.py --skip-ns` replays the whole dump but writes
only the window to the dump that OpenSTA reads. Its tests check a window of five cycles after
21 ns and a window after the clock stops, which must show leakage only.
