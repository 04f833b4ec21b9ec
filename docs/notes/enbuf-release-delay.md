<!-- ===================================================================
     enbuf-release-delay.md : reset release delay of the enable buffer
     =================================================================== -->
# enbuf: reset release delay too long, rst and rstb apart

## Failure

The first cut of the release chain (seven NAND and NOR stages, L = 0.5 um) released `rst` 1.13 ns
after `pd` fell at ff and 2.57 ns at ss, against at least 0.3 ns at ff and about 0.8 ns at ss. `rstb`
came from `r0` through one inverter and `rst` through two, so `rstb` was released 30 ps (ff) to 60 ps
(ss) ahead of `rst`.

## Cause

A long-channel chain gives a delay several times the intended one, and the window leaves little
room, because the delay of any MOS stage changes by about 2.5 times from ff at -40 C to ss. The
extra inverter in the `rst` path set the skew.

## Fix

Five stages at L = 0.13 um (NMOS 0.4 um, PMOS 0.6 um) give 313 ps at ff -40 C (307 ps lowest in
20 mismatch samples) and 812 ps at ss -40 C, the slowest case. The `rstb` driver was made weaker than
the `rst` driver (3 um / 1.5 um against 4 um / 4 um) and `r2` stronger, so the two releases now lie
within 1 ps at ff and 14 ps at worst (fs). Each chain stage is also cleared directly by `en` or `pd`, so a
short low pulse on `EN` restarts the full delay.

## Since: the ring ran before its reset was released

With the delayed release the 0.15 um reset devices could not hold the snapshot against the 1 um
loads: when `pd` fell, the rails of stages 4 to 7 rose together and the ring ran for 250 ps (ff) to
500 ps (sf) before `rst` was released, so the release delay held nothing. The chain is gone: `pd`
and `rst` are driven by equal inverters straight from `en`, and `rstb` and `lrst_n` by one small
stage more, so the ring starts from its snapshot as its loads turn on. The `ring` bench prints the
rails at release and the states that follow (tt: rails 111100000 / 000011111, Johnson state 4; three
unordered codes while stages 4 to 7 resolve, then every state in order) and a start-up of 0.67 ns at
tt, against 0.96 ns with the chain. The buffer shrank from 34 devices to 10.

## Since: the logic is released after the receivers

`lrst_n` is no longer one stage behind `en`: it rises 0.48 ns (ff, -40 C) to 1.19 ns (ss, 85 C)
after EN, once the receivers have woken, and still falls with EN at once (`hit-at-wake-miss.md`).
