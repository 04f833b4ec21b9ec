<!-- ===================================================================
     tdc-sample-check.md : bank samples against the ring in tdc_post
     =================================================================== -->
# tdc_post: every bank sample read five states off the ring

## Failure

The first `tdc` run at tt with the pseudo-NMOS latches stamped all eight hits within 0.8 LSB, but
`tdc_post` stopped at the first bank-A sample: it read state 8 where the ring was in state 13 at the
gate's half-supply fall (wake 1, 53.26 ns).

## Cause

The latch decides before its gate crosses half supply: the `latch` bench gives an aperture of about
-128 ps at tt and -208 ps at ss, the same in every latch of both banks. Measured from the gate's
crossing, every sample is therefore about five states early at tt. The offset cancels in every stamp,
because the hit and the reference take the same path into the same latches, but a check that expects
each sample within one state of the ring at the gate's crossing fails on all of them.

## Fix

`tdc_post` takes the median offset of all held samples of both banks as the latches' common aperture
and requires every sample within one state of it; the offset is printed (`bank_aperture_states`, -5 at
tt). A sample that strays from the others, such as a bubble the vote cannot mend or a latch that did
not track, still fails the run.
