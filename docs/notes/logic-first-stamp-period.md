<!-- ===================================================================
     logic-first-stamp-period.md : period estimate late for a stamp
     =================================================================== -->
# conv_ctrl: hit in the first cycle after READY not stamped

## Failure

The logic bench failed 13 checks: in ten wakes a hit in the first cycle after READY was never
stamped and MISS read x, and in two configurations (rclk 400 ps after bank B, hitc 300 ps after
rclk) one stamp from sample k-1 was 4.4 to 4.7 LSB off.

## Cause

Sample k-1's count is rebuilt from its fine state and the period estimate modulo 18, added at the
decode, m+1.5. The estimate of a frame ending at b was registered at b+3.5, and a stamp's edge m
can be b+2 when b is the frame edge that raises READY, so the first stamp of a wake decoded with no
estimate at all (x), and a stamp next to a frame edge after a wake decoded with the estimate from
the previous wake, at another ring speed.

## Fix

The period's count modulo 18 is taken at b+2.5, straight from the two frame states (D mod 144 needs
only dN's low three bits), formed for either slot as the newer and chosen last, and the estimate
itself stays at b+3.5, read a stage later, so each stamp reads a consistent pair. The bench passes,
and moving the count back to b+3.5 brings back 14 failures.
