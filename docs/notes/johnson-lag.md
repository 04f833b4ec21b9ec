<!-- ===================================================================
     johnson-lag.md : Johnson counter lag against the coarse windows
     =================================================================== -->
# Prescaler: Johnson lag far longer than the logic's window assumes

## Failure

In the first whole-circuit run at tt (one wake of the `tdc` deck cut at 172 ns, run by hand), two
hits were stamped within 0.47 LSB, but the second stamp carried CAL = 1239 where the ring made
1203.85 states between the two bank-B samples (counted from the ring's own waveforms). Bank B had
also latched jl = 1001, which is no Johnson code, at F = 4.

## Cause

The logic places its coarse windows for a lag λ of 1.5 to 3.5 states from a tap edge to the Johnson
outputs (`LAMBDA`, default 2.5). Reading jp and jl against the ring's continuous state at 35
bank-B samples of that run gives jp changing near F = 14.3 and jl near F = 7.5 with the real taps on
dbuf 0: a lag of about 13 states (tap, clock buffer and the TSPC's clock-to-output, about 350 ps
at tt) for jp and about 15.5 for jl. With those lags the jl change falls inside the window where jl
is used, so a sample near it decodes a wrong ring cycle, and the calibration is off by two ring
cycles.

## Fix

Not yet made; listed in the pending list. Moving the real taps from dbuf 0 to dbuf 6 (the dummies
keep every rail's load the same) shifts both changes by six states, to F = 2.3 and 13.5, which puts
them 3.3 and 3.5 states inside the windows that `LAMBDA` = 2.5 selects. The lag must first be measured at
every corner (the ring bench can print it from the prescaler outputs), and the tdc run repeated.
