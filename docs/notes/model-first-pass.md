<!-- ===================================================================
     model-first-pass.md : timing of the model's characterisation fixture
     =================================================================== -->
# Model: characterisation leads missed the ring's lead at ss and ff

## Failure

The first `model` runs timed the fixture's feed-forward sweep from fixed guesses (t_d and Delta of
30 ps). At ss the measured leads ran from -74 to 18 ps and held no ring lead, so the bench stopped.
At ff the largest leads drove the cell's output before its primary input crossed, a negative t_d,
and the bench stopped again. A later version swept one t_d either side of a lead estimated with an
assumed eta of 0.3, and at tt the ring's lead (19.8 ps) fell outside the sweep (-7.9 to 17.6 ps).

## Cause

The ring's lead, 3 t_d - Delta, is a small difference of two large delays. Delta of the loaded
buffer is 2.2 t_d (59 ps at tt, 92 ps at ss), far from the guess, and an error of 0.05 in eta moves
the estimated lead by several picoseconds.

## Fix

A first pass of five points measures Delta and fits a line through its points of positive lead,
which gives t_dmax and eta and so the lead. The second pass sweeps nine points from 0.6 t_d below
that lead to 0.6 t_d above it, and the bench still stops if the fitted ring lead lies outside the
sweep. With this the bench runs at all five corners (`signoff sim signoff/birch_tick.toml model`).
