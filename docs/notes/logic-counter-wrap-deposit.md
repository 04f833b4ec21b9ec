<!-- ===================================================================
     logic-counter-wrap-deposit.md : moving the coarse count in the bench
     =================================================================== -->
# Logic bench: the wrap deposit hid a missed counter edge

## Failure

To make hits and calibration windows straddle the coarse counter's wrap, the bench moves C to a few
div periods before it. In wakes where `lrst_n` is released after the first div edge, so that the
counter misses that edge, the move hid the missed edge, and those wakes no longer tested the case
they were there for.

## Cause

The move wrote an absolute count into C. That also set C's low bit afresh and put C back in step
with its copy C' (only C's low bit is copied, on div's falling edge), which undid the offset that
the missed edge had left between them.

## Fix

The bench shifts C by an even number of steps, so C's low bit, and with it its relation to the copy,
is kept. It moves C while div is high, where the counter's per-bit clock enables have settled.

Since calibration runs in frames, the bench no longer moves C: a frame spans 8 reference cycles and C
with its Johnson count wraps every 256 ring cycles, so frames cross the wrap by themselves (the bench
prints `frames_across_wrap`), and every third wake still releases `lrst_n` after the first div edge.
