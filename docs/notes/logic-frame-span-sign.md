<!-- ===================================================================
     logic-frame-span-sign.md : frame length with a signed cycle count
     =================================================================== -->
# conv_ctrl: every stamp dropped at a fast ring

## Failure

At a 12.5 ps LSB the logic bench saw no stamp at all: every hit was dropped and counted in MISS
(151 of 154 checks failed on that configuration), while 20 to 45 ps passed.

## Cause

A frame of 8 reference cycles at 12.5 ps spans 2560 states, 142 ring cycles. The frame's cycle
difference dN was taken as a signed eight-bit number, as a stamp's few-period span is, so above 127
cycles D came out negative and the frame was marked invalid.

## Fix

A frame takes dN unsigned modulo 256 (D = 18 dN + dF, valid below 4096 states, so dN stays below
228), and only the stamp's span X, within a few periods, reads dN as signed from the top bits of N.
