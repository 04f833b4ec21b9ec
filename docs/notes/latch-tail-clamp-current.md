<!-- ===================================================================
     latch-tail-clamp-current.md : a power-down clamp that fought the keeper
     =================================================================== -->
# latch: the tail clamp drew 0.53 mA in power-down

## Failure

`pd_current` read 531.9 uA at tt (531.4 uA analog, 0.5 uA logic leakage) in the whole sign-off run
on a clean clone, against 0.55 uA before, and against the row's 2 uA.

## Cause

A 0.15 um NMOS (`MCT`) had been added on `pd` to hold each bank latch's tail `t` low in power-down
(W18). In power-down `MCL` clamps yb low, so the keeper holds y high through its PMOS. In every latch
whose input pair left `an` high, the write `MWp` (gate `an`) joined y to the clamped tail, and the
keeper PMOS fought `MWp` and `MCT` in series: about 30 uA a latch, in half of the 18 latches.

## Fix

`MCT` is gone from `latch`. The tail never floats there in power-down: `ap` and `an` are
complementary (the input that is high holds its node low, the cross pair holds the other high), so
`MWn` ties `t` to yb (low) or `MWp` ties it to y (high). The Johnson latch keeps its `MCT`: it has no
output clamp, so the write through the tail only sets the keeper, with no static path.
`signoff sim signoff/birch_tick.toml standby --corner tt` after the fix: 0.034 uA analog, 0.514 uA
logic leakage, 0.548 uA in all (schematic).
