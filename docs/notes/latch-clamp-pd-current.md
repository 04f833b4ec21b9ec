<!-- ===================================================================
     latch-clamp-pd-current.md : an unclamped latch output draws nothing
     =================================================================== -->
# Latch clamp: leaving it out does not move the power-down current

## Finding

With the bank latch's power-down clamp (MCL, which pulls yb low so that y is high and q low)
deleted from the cell, the standby bench at tt (schematic, `signoff sim ... standby --corner tt`)
gave `pd_ua` 0.544 uA against 0.545 uA with it. Eight of the eighteen latch outputs then sat at
1.2 V asleep, the other ten at 0 V.

## Cause

Asleep, the keeper of each latch is a pair of cross-coupled inverters that holds full levels, and
the front end's cross-coupled pair holds ap and an complementary while one input device conducts,
so no node is left between the rails. Without the clamp, q keeps the last sample's level, driven
by the output stage. Nothing conducts, and the logic's inputs draw no current through the bridges
of the d_cosim model. The clamp sets the level that the core presents to the logic in reset and
at wake, not a current.

## Consequence

A planted fault that removes the clamp is caught by the level itself. The standby bench counts the
latch outputs above 0.1 V at the end of the sleep (`unclamped_q`), and the row `pd_clamp` holds that
count at zero. The clean circuit gives 0, the planted fault 8 (same runs).
