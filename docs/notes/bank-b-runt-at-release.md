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

Bank B now opens before the release on the first falling edge of `rclk` after `lrst_n`
(`open_first` in `conv_ctrl`, one register whose clock parks high once set, cleared by `lrst_n`
at once), as it does in every cycle after the release. It still holds the first frame's sample on
the edge that releases the logic.

## Since

The same run (fs, wake 2) then gave `ts_err_lsb` 1.04 with 52 bank samples checked, 4 stamps and
3 misses; `make logic-bench` 0 failures (READY at most 45.5 ns), `make logic-sta` no negative slack.
