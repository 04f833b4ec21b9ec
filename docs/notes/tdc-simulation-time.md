<!-- ===================================================================
     tdc-simulation-time.md : whole-circuit bench too slow for CI
     =================================================================== -->
# tdc bench: one corner took hours

## Failure

The first whole-circuit bench (`tdc`: eight stamped hits in two wakes, 620 ns) ran at about 13 s of
CPU for each nanosecond of circuit time at tt, so one corner would have taken over two hours, against
about 12 minutes a corner in the plan and 30 minutes for the whole CI run.

## Cause

- The core had 1532 PSP transistors, 938 of them in the 36 bank latches (29 in each fine latch, 26
  in each Johnson latch), and 18 full taps where only their input stages load the ring.
- With L = 20 and a re-arm that blanked three cycles, hits could come no closer than 14 reference
  periods, so eight stamps in two wakes needed 620 ns.
- ngspice cuts the truncation-error tolerance `trtol` from 7 to 1 as soon as an XSPICE device is in
  the circuit (it says "Reducing trtol to 1 for xspice 'A' devices"), and the d_cosim logic and its
  bridges are such devices. That about doubles the time points of the analog core. Measured on the
  first 70 ns of the present deck at tt (37 ns awake, one run each): 402 s of CPU and 7543 time points
  as it was, 274 s and 4204 points with the logic and bridges removed, 214 s and 3968 points with
  the logic in and `xtrtol=7`, 230 s with `reltol=1e-3` instead. The average VDDA current moved by
  0.14% between the first and third runs.

## Fix

- Pseudo-NMOS bank latches (18 devices), Johnson latches of 13, and tap loads of four devices on
  every buffer but the tapped one: the core is now about 1000 PSP transistors.
- Calibration in frames with L = 12 and a dead time of five cycles; each `wake` run stamps four hits
  in 216 ns.
- `.options xtrtol=7` in the `tdc` and `standby` decks, so the analog core keeps the truncation
  tolerance that every other bench uses; `reltol` stays at 1e-4.
- `method=trap`; `gear` took 1.7 times as long for the same LSB on the `ring` bench.

A `tdc` run now takes about 17 CPU minutes at tt (both wake runs, one run each, schematic). The CPU
time of each run at every corner is in the README.
