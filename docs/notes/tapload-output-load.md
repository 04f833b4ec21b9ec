<!-- ===================================================================
     tapload-output-load.md : the dummy taps' output load cost power
     =================================================================== -->
# Tap loads: the dummies' output load drew 0.25 mW

## Failure

The supply bench at tt (`make supply`, schematic, no hit) gave the eight tap loads 208 uA, 0.25 mW,
while the converter's active power stood at 8.09 mW against the specification's 7 mW.

## Cause

Each dummy tap is the real tap's first stage (1 um / 0.3 um inverter) so that every buffer rail
carries the same input load, and its output also carried the 3.5 fF that the real tap's output
carries toward the prescaler. Sixteen such outputs swing once each way per ring cycle:
16 x 3.5 fF x (1.2 V)^2 x 2.1 GHz = 0.17 mW, for a load that the rail never sees.

## Fix

The dummy's output carries 0.5 fF, a wire stub. The rail still drives the same input devices; only
the timing of their Miller charge moves, as the output now swings sooner.

## Since

Runs on the schematic at tt (`signoff sim ... ring --corner tt --samples 0`, then `make supply`):

| figure | 3.5 fF | 0.5 fF |
|---|---|---|
| tap loads, uA | 208 | 76 |
| lsb_ps, 27 / -40 / 85 C | 25.53 / 24.92 / 25.84 | 25.64 / 25.02 / 25.97 |
| dnl_max_lsb, nominal, 27 C | 0.013 | 0.025 |
| coarse_margin_states, 27 C | 1.92 | 1.85 |

0.16 mW saved for 0.4% of LSB. The mismatch samples of the `dnl` row were not rerun for this change
before the whole sign-off run.

## Withdrawn

The clean-clone sign-off run that followed (`.ci/run`, 2026-12-22) found two costs that the runs
above did not show. The ring bench at ss -40 C had no operating point: gmin and source stepping
failed and the transient fallback stopped at its first point with every node at NaN; the same run
with 3.5 fF converged and met its rows (41.17 ps, coarse margin 2.09 states; `signoff sim ... ring
--corner ss --at temp=-40`, each circuit once). And the coarse margin of tt mismatch sample 19 fell
to 1.49 states, under the project's 1.5. The 0.16 mW does not bring the active power within 7 mW on
its own (7.83 mW at tt in the same run), so the dummies carry 3.5 fF again and the saving is
withdrawn until the operating point of the ring bench is made robust.
