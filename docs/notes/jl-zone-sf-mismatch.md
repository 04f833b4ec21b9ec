<!-- ===================================================================
     jl-zone-sf-mismatch.md : the copy's change zone spreads at sf
     =================================================================== -->
# Prescaler copy: the jl change zone spreads over the sf mismatch samples

## Failure

`make ring-mismatch` (ring bench, 20 fixed-seed mismatch samples, schematic, 2026-12-22) gave at sf a
coarse margin from -0.94 to 2.64 states, five samples under the 1.5 states that the project holds at
every corner. The jp zone stayed within 13.5 to 15.2 states, but the jl zone reached from 2.3 to
9.8 states (its upper edge's sigma 1.29 states), against 5.2 to 6.2 states in the nominal runs. At
ff, 19 samples gave 1.72 to 2.55 states and one (sample 5) stopped in its operating point with every
node at NaN, so the row has no ff figure.

## Cause, as far as it is known

The copy flops sample jp on the c+9 clock about three states after jp changes (copy setup 2.6 states
at sf -40 C in the prescaler bench, the least of all corners), and at sf the TSPC's ratioed stages
are weakest. Three changes were tried, each on all 20 sf samples (`signoff sim ... ring --corner sf
--samples 20`), and each made the spread worse:

| attempt | nominal sf -40 C jl zone | worst jl zone edge over the samples | worst coarse margin |
|---|---|---|---|
| as drawn (input NMOS 0.4 um, copy clock trim 4.5 fF) | 5.22 to 6.17 | 9.84 | -0.94 |
| 1: TSPC input NMOS 0.4 -> 0.8 um | 5.55 to 8.26 | not read (one sample stopped) | 0.64 nominal |
| 2: copy clock trim 4.5 -> 12 fF (later copy clock) | 13.5 to 24.9 | 13.9 | -16.0 nominal |
| 3: copy clock trim 4.5 -> 0.5 fF (earlier, sharper copy clock) | 5.04 to 5.48 | 15.8 | -6.9 |

A later copy clock fails outright at sf, and an earlier one narrows the nominal zone but leaves
samples whose copy changes a whole half cycle late. The copy's good window is narrow at sf under
mismatch, from both sides, so neither the input stage nor the clock's position alone mends it.

## Next

Trace the worst sample of attempt 3 in a hand deck (which copy bit, which edge, and whether its
dynamic node evaluates half-way), then size the copy flops apart from the counter's (a copy stage
that evaluates faster rather than a moved clock). The design as drawn stays; the row stays pending.
