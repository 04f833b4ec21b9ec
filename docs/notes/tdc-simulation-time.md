<!-- ===================================================================
     tdc-simulation-time.md : whole-circuit bench too slow for CI
     =================================================================== -->
# tdc bench: one corner takes hours

## Failure

The whole-circuit bench (`tdc`: eight stamped hits in two wakes, 620 ns) runs at about 13 s of CPU
for each nanosecond of circuit time at tt, so one corner would take over two hours, against about
12 minutes a corner in the plan and 30 minutes for the whole CI run. Measured on a 172 ns cut of the
same deck (one wake, two hits) run by hand with the signoff deck's models and options, and on the
`ring` bench (the core alone, 14 ns awake: 2.3 min with `method=trap`, 4.0 min with `method=gear`).

## Cause

- The core has 1532 PSP transistors, and 938 of them are in the 36 bank latches (29 in each fine
  latch, 26 in each Johnson latch). While a bank is open its latches follow the ring at 2 to 3 GHz, so
  every one of those devices is evaluated at the ring's time step (about 9 ps).
- `method=gear` took 1.7 times as long as `method=trap` for the same LSB (26.64 against 26.60 ps on
  the ring bench), and a looser `reltol` gives up accuracy fast: 1e-3 moved the LSB by 1.2% and the
  nominal DNL to 0.04 LSB.
- With L = 20 and a re-arm that blanks three cycles, hits can come no closer than 14 reference
  periods, so eight stamps in two wakes need 620 ns.

## Fix

`method=trap` is used for every bench. The rest is open and listed in the pending list: leaner bank
latches (a Johnson latch needs no regenerative front end, since its input is a full-swing CMOS
level), dummy taps cut to their input stage, and a shorter latency L. Until then the `tdc` rows run
in CI with a 5 minute bound and stay pending, and the function at typical is shown by a hand run.
