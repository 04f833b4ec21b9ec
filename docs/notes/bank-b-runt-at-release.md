<!-- ===================================================================
     bank-b-runt-at-release.md : bank B opened at lrst_n, at any phase
     =================================================================== -->
# Bank B: a runt gate pulse when the logic's reset is released

## Failure

`tdc` at fs, wake 2 (schematic, `signoff sim ... tdc --corner fs --at wake=2`): the post-script
stopped at "bank sample at 5.409 ns reads +3 states from the ring where the others read -5". In the
wave file, `gb` rose to 0.65 V from 5.25 ns and fell again at 5.41 ns, and all nine bank-B outputs
read 0 while the ring stood at state 15. The logic's trace of the same run shows `lrst_n` rising
at 4.133 ns and `openb` with it, 1.8 ns before the next REFCLK edge.

## Cause

Until the logic was released, `openb` followed `lrst_n`, so bank B began to open at whatever phase
of REFCLK `lrst_n` rose. With the logic's output delay (0.9 ns at 1.08 V in the deck), the inverter
and `gdrv`, `gb` had only started to rise when the REFCLK edge closed it again: a runt pulse that
never made the latches transparent. No stamp used that sample (the logic was still in reset), but
a bank gate that half opens can leave a latch undecided, and the check rightly refused it.

## Fix

Before the release, `openb` now rises after the first rising edge of `rclk` that follows `lrst_n`
(`reset_sync[0]`, the first stage of the reset synchroniser), while REFCLK is high. The gate driver
sets bank B's gate only while its REFCLK input is low, so the bank opens cleanly when REFCLK falls and
closes on the next rising edge, which is the edge that releases the logic: it still holds the first
frame's sample there. `lrst_n` falling clears it at once.

A first form took a register of its own on the first falling edge after `lrst_n`, through a clock
gate. It mended the runt too, but its path to `openb` through the gate and the open request's
multiplexer missed the routed logic's setup check on `openb` by 0.05 ns at the slow corner
(`make flow`, in the clean-clone sign-off run of 2026-12-22). From `reset_sync[0]`, a rising-edge
register, the path has the whole high half of the cycle.

## Since

With `openb` from `reset_sync[0]`, the same run (fs, wake 2, `signoff sim ... tdc --corner fs --at
wake=2`) gave `ts_err_lsb` 1.15 with 51 bank samples checked, 4 stamps and 3 misses; `make
logic-bench` 0 failures (READY at most 45.5 ns). The first form gave 1.04 in the same run and 1.04
to 1.23 LSB at every corner and wake in the clean-clone sign-off run.
