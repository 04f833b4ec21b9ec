<!-- ===================================================================
     hit-at-wake-miss.md : a HIT already high at EN counted as a miss
     =================================================================== -->
# MISS counted a HIT that was already high at EN

## Failure

In the `tdc` bench's second wake (HIT high from 30 ns to 37 ns, across EN's rise at 34.3 ns) the
logic counted one miss more than the hits it was sent, at tt and ff; at ss, sf and fs it did not.
The post-script stopped with "MISS counts 4 where 3 hits must be missed".

## Cause

The receivers are gated by EN, so with HIT high the receiver's output rises as it wakes, 0.09 ns
(ff, -40 C) to 0.20 ns (ss) after EN. The enable buffer released `lrst_n` through two inverters,
0.16 ns after EN at tt, so the logic's hit counter, reset by `lrst_n`, was already free and counted
that rise as an edge (the conversion logic's trace: `lrst_n` up at 34.464 ns, `hitc` up at
34.491 ns). At the slow corners the order was the other way. The logic bench models `lrst_n` about
1 ns after the ring starts, so it never met the race.

## Fix

`lrst_n` is now the NOR of `en`'s inverse and a delayed copy of it (two long-channel stages,
L = 1 um): it still falls with EN at once (0.11 ns ff to 0.27 ns ss) but rises 0.48 ns (ff, -40 C),
0.73 ns (tt) to 1.19 ns (ss, 85 C) after EN, 0.39 ns or more after the receiver output has settled
(hand deck of the enable buffer with a receiver and clock buffer, HIT held high, five corner and
temperature points). A rclk rise cut by EN's edge now also falls before `lrst_n`, so the reset's
two clean edges are never runts. READY moves later by the same 0.6 ns, within the 48 ns of
T_ready (the logic bench's READY figure allows `lrst_n` up to 1.7 ns).
