<!-- ===================================================================
     datasheet.md : birch-tick time-to-digital converter datasheet
     =================================================================== -->
# birch-tick datasheet

## 1. Description

birch-tick stamps the rising edge of `HIT` against the rising edges of a 250 MHz `REFCLK`. The stamp
is the time from the hit to reference edge k, the first reference edge after it, in units of
T_ref/4096. The switch's own timebase knows when edge k occurred, so the hit time is
t_k - TS_OFFSET * T_ref / 4096. The fine LSB is the ring's period over 18, and the ring's period is
measured after every hit against eight reference periods (CAL), so the stamp needs no trim and no PLL.

## 2. Pins

The IP has the following pins.

| pin | direction | description |
|---|---|---|
| `VDDA` | supply | analog supply, 1.08 to 1.32 V |
| `VDDD` | supply | logic supply, at the same level as VDDA |
| `VSS` | supply | ground |
| `EN` | input | high to run; low puts every block in power-down and resets the logic |
| `HIT` | input | frame-delimiter edge; its rising edge is stamped |
| `REFCLK` | input | 250 MHz reference clock |
| `READY` | output | high once the converter can stamp, within 12 ns of `EN` rising |
| `TS_VALID` | output | one-cycle pulse, exactly L = 20 `REFCLK` cycles after edge k |
| `TS_OFFSET[13:0]` | output | t_k - t_hit in T_ref/4096, rounded, unsigned (0 to about 4100) |
| `CAL[15:0]` | output | ring states counted over M = 8 reference periods after the hit (LSB = 8 T_ref / CAL) |
| `MISS[7:0]` | output | count of hits that were not stamped since `EN` rose, wrapping |

All outputs change after the rising edge of the receiver's copy of `REFCLK`.

## 3. Operation

While `EN` is low every pseudo-NMOS load is off, the ring and prescaler are held in a snapshot of the
ring's fundamental mode in which no rail is held against a conducting pull-down, both receivers are
gated at their first stage, every output toward the logic is clamped, and the logic is in reset. When
`EN` rises the loads switch on first and the ring is released from its snapshot about 0.3 to 0.8 ns
later. The logic leaves reset after two clean reference cycles and raises `READY`.

Bank B samples the ring at every reference edge and the logic keeps the last four samples. A hit
closes bank A. The logic then picks edge k by the sign of the state differences, waits until sample
k+8 for the calibration, takes the hit to the nearer of samples k-1 and k, and divides. Bank A stays
closed from the hit until sample k+8, so the ring's load does not change between the calibration and
the measurement. Every `HIT` rising edge is counted; any edge that is not stamped (before `READY`,
in the dead time, during re-arm, or a second edge while armed) adds one to `MISS`. The dead time is
at most 12 reference cycles.

## 4. Characteristics

The figures below are from the runs named beside them. No layout exists yet: every figure is from
the schematic (xschem cells with estimated wire loads) unless it says otherwise.

The ring figures come from the `ring` bench (the whole core woken after 10 us asleep), the power
figures from `standby` and from the first wake of `tdc` run by hand, all on schematics.

| quantity | ss 1.08 V | sf 1.08 V | fs 1.08 V | tt 1.20 V | ff 1.32 V | unit |
|---|---|---|---|---|---|---|
| fine LSB, -40 C | 42.6 | 30.5 | 34.9 | 25.9 | 16.9 | ps |
| fine LSB, 85 C | 42.9 | 30.6 | 34.8 | 26.9 | 18.0 | ps |
| start-up from EN, worst of -40 and 85 C | 1.80 | 1.32 | 1.35 | 0.97 | 0.76 | ns |
| ring period, bank A held against open, worst nominal | -117 | -41 | -230 | -79 | -24 | ppm |
| active power, analog + logic | | | | 5.78 + 1.06 | | mW |
| power-down current, VDDA + logic leakage | | | | 0.026 + 0.293 | | uA |

The worst DNL over 20 fixed-seed mismatch runs of the ring is 0.31 LSB at tt and 0.36 LSB at ss. The held-against-open
shift is near the bench's numerical noise of about 50 ppm, so only its sign and rough size are
meaningful. The timestamp error is characterised only at tt so far: 0.38 and 0.47 LSB on two stamps.
