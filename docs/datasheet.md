<!-- ===================================================================
     datasheet.md : birch-tick time-to-digital converter datasheet
     =================================================================== -->
# birch-tick datasheet

## 1. Description

birch-tick stamps the rising edge of `HIT` against the rising edges of a 250 MHz `REFCLK`. The stamp
is the time from the hit to reference edge k, the first reference edge after it, in units of
T_ref/4096. The switch's own timebase knows when edge k occurred, so the hit time is
t_k - TS_OFFSET * T_ref / 4096. The fine LSB is the ring's period over 18. The ring's period is
measured continuously in frames of eight reference periods (CAL), and each stamp uses the last frame
completed before its edge k, so the stamp needs no trim and no PLL.

The converter is a free-running ring of nine pseudo-differential pseudo-NMOS delay cells whose second
inputs come from the DCVSL buffers of the cells four stages back, sampled by two banks of pseudo-NMOS
latches. A TSPC Johnson divide-by-eight on the ring and a counter in the logic give the coarse count.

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
| `READY` | output | high once the first calibration frame is complete, at most 46 ns after `EN` rises |
| `TS_VALID` | output | one-cycle pulse, exactly L = 12 `REFCLK` cycles after edge k |
| `TS_OFFSET[13:0]` | output | t_k - t_hit in T_ref/4096, rounded, unsigned (0 to about 4100) |
| `CAL[15:0]` | output | D, the ring states counted over the M = 8 reference periods of the stamp's frame (LSB = 8 T_ref / D) |
| `MISS[7:0]` | output | count of `HIT` edges not stamped since `EN` rose, wrapping at 256 |

All outputs change after the rising edge of the receiver's copy of `REFCLK`.

## 3. Operation

While `EN` is low every pseudo-NMOS load is off, the ring and prescaler are held in a snapshot of the
ring's fundamental mode in which no rail is held against a conducting pull-down, both receivers are
gated at their first stage, every latch output toward the logic is clamped low, and the logic is in
reset. When `EN` rises the loads switch on and the ring's reset is released at the same instant, so
the ring starts from its snapshot. The logic leaves reset after two clean reference cycles and raises
`READY` once the first frame of eight reference periods is complete.

Bank B closes at every reference edge, is read on the falling edge of the logic's clock and then
reopens. A hit closes bank A. The logic picks edge k, the first bank-B sample after the hit, by the
sign of the state differences, takes the hit to the nearer of samples k-1 and k, and divides by the
frame count D. Bank A reopens once its sample is captured, three cycles after the hit is seen. Every
`HIT` rising edge is counted: an edge before `READY`, in the dead time of five reference cycles after
a stamped hit, or a second edge while armed adds one to `MISS`. A `HIT` that is already high when
`EN` rises makes no edge and is not counted.

## 4. Characteristics

The figures below come from the runs named beside them. Only the ring core is drawn
(`docs/ring-layout.png`, 39.0 x 32.9 um); with its extraction in place the ring bench gives an LSB
of 63.6 ps at ss 85 C and 39.4 ps at tt, over the 50 ps limit at ss (`docs/notes/ring-layout-extraction.md`,
signoff sim of the ring bench at ss and tt). Every other figure is from
the schematic (xschem cells with estimated wire loads, hand-written SPICE above them, the logic in
Icarus through d_cosim) unless it says otherwise.

The whole sign-off run on a clean clone (schematic) gave: timestamp error 1.03 to 1.10 LSB in every
run that completed, at all five corners; fine LSB 41.3 ps at ss 85 C, 25.5 ps at tt, 16.2 ps at ff
-40 C; start-up at most 1.07 ns (ss); worst DNL 0.35 LSB over 20 mismatch samples at ss; coarse
margin at least 1.5 states; active power 8.0 mW at tt (6.23 analog, 1.77 logic by Liberty), over the
7 mW limit; power-down current 0.54 uA at tt. The per-corner tables follow in a later revision.

## 5. Power-down and wake

While asleep the IP draws only leakage: the receivers are gated at their first stage, so a toggling
`REFCLK` or `HIT` reaches neither the core nor the logic. The ring starts within the start-up figure
above of `EN` rising, in its fundamental mode, after any time asleep.
