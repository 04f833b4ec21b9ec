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
(`docs/ring-layout.png`, 32.0 x 24.0 um); with its extraction in place the ring bench gives an LSB
of 53.3 ps at ss 85 C and 33.1 ps at tt, over the 50 ps limit at ss (`docs/notes/ring-layout-extraction.md`,
signoff sim of the ring bench at ss and tt, nominal runs). Every other figure is from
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

## 6. Ring model

The model (`model/`, run as the `model` bench) predicts the ring's LSB, state widths, DNL,
single-shot precision and timestamp error from cell delays simulated at the same corner. Each
`dcell` and `dbuf` is characterised in a fixture that loads it as it sits in the ring: its
primary input comes from a `dcell`, its feed-forward input from a `dbuf` behind another `dcell`,
and every buffer drives two open latches, its tap load (two taps and their clock buffers on stage
0) and a feed-forward input. The feed-forward lead is stepped over nine points in both edge
directions, and the tangent of t_d against the lead at the ring's own lead gives t_dmax and eta.
The edge times then follow the reference paper's recurrence (*A massively scalable
Time-to-Digital Converter with a PLL-free calibration system in a commercial 130 nm process*,
Section 2.1, Eq. 2.6) for nine stages and a feed-forward four stages back,

    t_i = t_(i-1) + t_dmax,i - eta_i (t_(i-1) - t_(i-4) - Delta_(i-4)),

solved for its periodic steady state with the crossed pair inverting the wave once every half
period. The banks see the buffer outputs, so state i+1 begins at t_i + Delta_i, and
LSB = T/18. In the same run the bench simulates the ring with its latches, taps and enable buffer
and reads its LSB and state widths with the ring bench's own measurement.

Jitter is an estimate. Each cell is held at the input levels it has when its output crosses, its
integrated output noise from `.noise` is divided by its output slope, and the feed-forward keeps
1/(1 + 3 eta) of each stage's timing error in the ring's phase. The single-shot precision is the
rms spread of a 100 ns interval counted in ring states, from a random ring phase, with that
jitter, taken as the worst over interval lengths stepped across one LSB. The timestamp error is
the worst difference of two samples' quantisation errors over every hit phase and reference phase,
from the state widths. The same reading is available for ring-bench wave files
(`python3 -m model timestamp WAVES`), for the mismatch samples.

The table gives the figures of the `model` bench (`signoff sim signoff/birch_tick.toml model --corner C`,
schematic cells, 2026-12-22) at the five corners: tt (1.2 V, 27 C), ss (1.08 V, 85 C), ff (1.32 V,
-40 C), sf (1.08 V, -40 C) and fs (1.08 V, 85 C). The specification's rows are `model_lsb` (at most
10%) and `ssp` (at most 0.7 LSB).

| figure | tt | ss | ff | sf | fs |
|---|---:|---:|---:|---:|---:|
| model LSB, ps | 26.22 | 41.24 | 15.87 | 30.50 | 34.03 |
| ring LSB in the same run, ps | 25.35 | 41.04 | 16.06 | 29.29 | 33.22 |
| LSB difference (`model_lsb`), % | 3.42 | 0.49 | 1.20 | 4.13 | 2.45 |
| t_dmax (tangent at the ring's lead), ps | 33.24 | 52.79 | 19.99 | 36.83 | 45.45 |
| t_d at zero lead, ps | 33.56 | 52.98 | 20.03 | 36.70 | 46.01 |
| eta | 0.355 | 0.369 | 0.423 | 0.304 | 0.395 |
| Delta, ps | 58.9 | 92.4 | 37.8 | 70.7 | 73.2 |
| feed-forward lead at the ring, ps | 19.8 | 31.3 | 9.7 | 20.8 | 28.9 |
| model DNL, worst, LSB | 0.008 | 0.006 | 0.012 | 0.006 | 0.008 |
| ring DNL, worst, LSB | 0.013 | 0.010 | 0.016 | 0.012 | 0.011 |
| stage jitter (estimate), fs | 41.7 | 87.9 | 26.5 | 60.2 | 65.8 |
| ring jitter over 100 ns (estimate), ps | 1.25 | 2.05 | 0.93 | 1.80 | 1.63 |
| single-shot precision (`ssp`), LSB | 0.500 | 0.499 | 0.497 | 0.497 | 0.498 |
| timestamp error, worst, model widths, LSB | 1.009 | 1.007 | 1.013 | 1.006 | 1.010 |
| timestamp error, worst, ring widths, LSB | 1.020 | 1.017 | 1.026 | 1.022 | 1.019 |
| CPU time of the bench, s | 88 | 107 | 79 | 98 | 101 |

The feed-forward leads by 0.6 to 0.75 t_d, not the 1.5 t_d of the design budget, because the
loaded buffer's Delta is 2.2 to 2.4 t_d. The ring still runs 1.28 times faster at tt than with no
lead. The precision is set by quantisation (at most 0.5 LSB for an interval that ends mid-state),
and the estimated jitter adds little. No extracted netlist exists yet. When `dcell`, `dbuf` and
the latch and tap cells get `layout` keys, the bench characterises their extracted netlists with
the same code. When the ring core is listed as the cell `ring` in the bench's `cell` list, the
bench simulates it in place of `spice/ring.sp` and adds its wiring, beyond the cells' own port
capacitance, to each fixture net.
