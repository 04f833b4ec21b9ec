<!-- ===================================================================
     logic-stale-hit-level.md : bank A reopened while HIT was high
     =================================================================== -->
# conv_ctrl: bank A reopened on a stale HIT level

## Failure

With the HIT level synchroniser clocked only in the arming states that read it, the logic bench
failed two checks: after a HIT held high for 30 cycles, the next hit was not stamped.

## Cause

Bank A reopens two cycles after a stamp only if HIT is low, read from a two-stage synchroniser. To
save power it rested while armed, so at the stamp it held the level from before the hit; one clock
in BUSY left its second stage still low when LAST_BUSY read it. The logic raised `opena` while HIT
was high, the gate driver (which opens only while HIT is low) kept bank A closed, the logic armed
anyway, and the next hit found bank A holding the old sample.

## Fix

The synchroniser rests only while armed with no new edge (`level_en`), so from the stamp's edge on it
takes two samples before LAST_BUSY reads it, and it reads high from reset until two samples are in.
The bench holds HIT high for 30 cycles, and high at EN, and passes.
