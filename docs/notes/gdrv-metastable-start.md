<!-- ===================================================================
     gdrv-metastable-start.md : gate driver state at the operating point
     =================================================================== -->
# gdrv: state element metastable at the operating point

## Failure

The gate driver's state element (s, sb) holds its level while `in` and `ctl` are both low, so the
operating point has three solutions. In one of 20 mismatch samples at tt the solver returned the
unstable one, with s and sb both near 0.62 V. `g` then sat at 1.1 V with the output NOR's pull-up and
pull-down both partly on, and the cell drew 20.5 uA. Left alone, the state resolved in the transient
between 1 ns and 5 ns, and the current fell to 16 nA at 5 ns and 5 nA at 20 ns.

## Cause

This is a simulation artefact of any bistable cell, not a fault of the circuit. With `in` and `ctl`
low the state is set by nothing but mismatch, so the operating point can land on the balance point.

## Fix

The unit bench defines the state with one `in` pulse before it measures, as the first `REFCLK` or
`HIT` edge does in the chip. Power-down current must be taken after the state has settled (at least
10 ns into the transient), and a bench must not read the initial level of `g`. In power-down `g` is
then at a full CMOS level, open or closed, and the cell leaks 0.2 nA at tt.
