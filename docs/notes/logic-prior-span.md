<!-- ===================================================================
     logic-prior-span.md : span of a negative difference
     =================================================================== -->
# conv_ctrl: wrong time of arrival from sample k-1

## Failure

In the rework, 367 of the logic bench's 6363 checks failed: stamps taken from sample k-1 were off by
12 to 23 counts of T_ref/4096.

## Cause

The span 18 dN + dF takes the cycle difference dN as unsigned. S_A - S_B(k-1) was formed as the
negated span of S_B(k-1) - S_A, whose dN is negative, so a dN of -1 entered as 255 and the negation
modulo 2^14 gave a large wrong value.

## Fix

Both fields of the difference are negated before the span is taken, and the register holds
S_A - S_B(k-1) itself. The bench's bit-exact check against the model's arithmetic passes.

Since calibration runs in frames, A = S_B(m-1) - S_A comes from X = S_B(m) - S_A less the period,
as one signed sum (`conv_ctrl_back`), and no negated span is formed; the bit-exact check still
covers it.
