<!-- ===================================================================
     rx-path-mismatch.md : receiver delay mismatch between hit and reference
     =================================================================== -->
# rx: delay mismatch between the two receivers

## Failure

The hit and reference receivers are the same cell with equal loads, so their nominal delays are
identical. In 20 mismatch samples at tt the rising-edge delay of two receivers differed by 1.46 ps
rms (up to 2.8 ps) with the first sizes (NAND stack 3 um, output inverter 2.5 um / 5 um). At ff that
is 0.07 LSB rms and 0.2 LSB at three sigma, against 0.05 LSB in the timestamp error budget for the
path offset.

## Cause

The path offset is not calibrated out, and a small receiver spends about 1.5% of its 60 ps delay on
mismatch.

## Fix

Every width in the receiver was doubled (NAND stack 6 um, output inverter 5 um / 10 um). The rms
difference fell to 0.9 ps at tt over 100 samples (range -2.1 to 2.3 ps) and 0.8 ps at ff over 20,
and the delay fell from 61 ps to 52 ps at tt. The input gate area of 10 um costs under 1 ps behind
50 ohm. The gate driver behind each receiver adds 0.58 ps rms of its own (tt, 20 samples), so the path
offset is still about 0.05 LSB rms at ff and over its budget at three sigma. The loads on the two
receiver outputs must also match, because 1 fF of difference moves the delay by 0.4 ps at tt.
