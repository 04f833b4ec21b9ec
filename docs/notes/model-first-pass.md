<!-- ===================================================================
     model-first-pass.md : timing of the model's characterisation fixture
     =================================================================== -->
# Model: characterisation's advances missed the ring's advance at ss and ff

## Failure

The first `model` runs timed the fixture's feed-forward sweep from fixed guesses (t_d and Delta of
30 ps). At ss the measured advances ran from -74 to 18 ps and held no ring advance, so the bench stopped.
At ff the largest advances drove the cell's output before its primary input crossed, a negative t_d,
and the bench stopped again. A later version swept one t_d either side of an advance estimated with an
assumed eta of 0.3, and at tt the ring's advance (19.8 ps) fell outside the sweep (-7.9 to 17.6 ps).

## Cause

The ring's advance, 3 t_d - Delta, is a small difference of two large delays. Delta of the loaded
buffer is 2.2 t_d (59 ps at tt, 92 ps at ss), far from the guess, and an error of 0.05 in eta moves
the estimated advance by several picoseconds.

## Fix

A first pass of five points measures Delta and fits a line through its points of positive advance,
which gives t_dmax and eta and so the advance. The second pass sweeps nine points from 0.6 t_d below
that advance to 0.6 t_d above it, and the bench still stops if the fitted ring advance lies outside the
sweep. With this the bench runs at all five corners (`signoff sim signoff/birch_tick.toml model`).
