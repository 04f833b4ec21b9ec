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
| `REFCLK` | input | 250 MHz reference clock, 50 % duty cycle |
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
frame count D. A longer `REFCLK` high time shortens bank B's reopening before the next rising edge,
and at ss a stamp then comes out one ring period off. Bank A reopens once its sample is captured,
three cycles after the hit is seen. Every `HIT` rising edge is counted: an edge before `READY`, in
the dead time of five reference cycles after a stamped hit, or a second edge while armed adds one to
`MISS`. A `HIT` that is already high when `EN` rises makes no edge and is not counted.

## 4. Characteristics

The converter's figures come from one whole sign-off run on a clean clone (`.ci/run`, commit
dc2a252, 2026-12-22), unless a table names another run. Every analog figure in it is from the
schematic (xschem cells with estimated wire loads, hand-written SPICE above them, the logic in Icarus
through d_cosim, the logic's power by Liberty with the run's own activity). The drawn ring core is
described in 4.5; it is not yet in the converter's benches. The corners are tt (1.20 V, 27 C), ss
(1.08 V, 85 C, wcs passives), ff (1.32 V, -40 C, bcs passives), sf (1.08 V, -40 C) and fs (1.08 V,
85 C).

### 4.1 Timestamp error

Each run of the `tdc` bench stamps four hits stepped across two reference periods, after a miss
pulse before `READY` and one in the dead time; wake 2 follows an earlier short wake and sleep. The
table gives the largest error magnitude over the run's four stamps, with no fitted offset (the
figure adds one LSB to the part of the error that is not quantisation, where that is larger), and
the bank-B timing margins that the bench prints.

| corner | wake | error, LSB (limit 1.5) | raw error, LSB | stamps, misses | bank B, capture to first change, ns | bank B open before close, ns |
|---|---|---:|---:|---|---:|---:|
| tt | 1 | 1.05 | 0.54 | 4, 2 | 1.04 | 1.07 |
| tt | 2 | 1.09 | 0.47 | 4, 3 | 1.04 | 1.06 |
| ss | 1 | 1.09 | 0.78 | 4, 2 | 1.67 | 0.56 |
| ss | 2 | 1.10 | 0.64 | 4, 3 | 1.67 | 0.56 |
| ff | 1 | 1.01 | 0.36 | 4, 2 | 0.69 | 1.37 |
| ff | 2 | 1.06 | 0.59 | 4, 3 | 0.68 | 1.03 |
| sf | 1 | 1.09 | 0.83 | 4, 2 | 1.45 | 0.70 |
| sf | 2 | 1.10 | 0.80 | 4, 3 | 1.46 | 0.70 |
| fs | 1 | 1.02 | 0.49 | 4, 2 | 1.46 | 0.66 |
| fs | 2 | 1.15 | 0.41 | 4, 3 | 1.46 | 0.66 |

The model (4.4) gives the timestamp error over every hit phase from the state widths, 1.01 LSB at
worst at every corner (`docs/plots/ts-error-state.png`).

### 4.2 Ring

The `ring` bench wakes the core after 10 us asleep, with both banks transparent, then holds bank A.
The table gives the LSB, the start-up time from `EN` to the fundamental mode, the DNL of the nominal
run and the coarse margin (the distance from each Johnson change zone to the logic's switch points,
less a 1.1-state allowance for the Johnson latches' aperture).

| corner | temperature | LSB, ps (limit 50) | start-up, ns (limit 3) | DNL, LSB | coarse margin, states (at least 1.5) |
|---|---|---:|---:|---:|---:|
| tt | -40 / 27 / 85 C | 24.92 / 25.53 / 25.84 | 0.66 / 0.67 / 0.68 | 0.017 at most | 1.99 / 1.92 / 1.97 |
| ss | -40 / 85 C | 41.17 / 41.33 | 1.06 / 1.07 | 0.011 | 2.09 / 2.01 |
| ff | -40 / 85 C | 16.15 / 17.22 | 0.44 / 0.47 | 0.022 | 2.23 / 2.16 |
| sf | -40 / 85 C | 29.50 / 29.48 | 0.79 / 0.79 | 0.016 | 2.53 / 2.74 |
| fs | -40 / 85 C | 33.64 / 33.49 | 0.86 / 0.87 | 0.017 | 1.65 / 1.70 |

Over the 20 fixed-seed mismatch samples at tt and at ss, the worst DNL is 0.34 and 0.39 LSB (limit
0.8) and the least coarse margin 1.48 and 1.51 states; the tt figure is under the project's 1.5
states and is listed as pending. The same 20 samples at sf and ff run outside CI (`make
ring-mismatch`, `docs/records/`): at sf five samples fall under 1.5 states (least -0.94), because
the prescaler's copy of the Johnson count changes up to a whole half cycle late
(`docs/notes/jl-zone-sf-mismatch.md`); at ff 19 samples give 1.72 to 2.55 states and one has no
operating point. The crossings of the ranges (ss at -40 C, ff at 85 C and 1.08 V, ss devices
against bcs passives) meet the ring, latch and prescaler rows (`make crossings`, `docs/records/`).

### 4.3 Power

Active power is taken over the `tdc` bench's four stamps and two misses (60 to 216 ns), about 27
hits/us: the analog supply from the transient, the logic from Liberty with the same run's
activity.

| corner | wake | analog, mW | logic, mW | total, mW |
|---|---|---:|---:|---:|
| tt | 1 | 6.29 | 1.75 | 8.03 |
| tt | 2 | 6.29 | 1.76 | 8.06 |

The specification's 7 mW at tt is not met, and the row is pending. The logic draws 0.449 mW with no
hits and 38.0 pJ a hit (`make logic-power`, typical Liberty), against the plan's 0.3 mW and 15 pJ.
Each block's share at tt comes from the `supply` bench (`make supply`, no hit,
`docs/records/supply-tt.txt`).

| block | mW |
|---|---:|
| ring (nine cells and nine buffers) | 4.56 |
| bank latches, A and B | 0.51 + 0.38 |
| prescaler | 0.48 |
| tap loads | 0.25 |
| Johnson latches | 0.11 |
| receivers, gate drivers, clock buffers, logic inputs, enable buffer | 0.08 |

In power-down at tt, with REFCLK and HIT toggling, the `standby` bench gives 0.547 uA (0.036 uA
from the analog supply and 0.512 uA of logic leakage by Liberty) against 2 uA, and no latch output
above 0.1 V.

### 4.4 Ring model

The model's figures at every corner are in section 6. Its LSB lies within 0.5 % (ss) to 4.1 % (sf)
of the ring simulated in the same run, against 10 %, and its single-shot precision over 100 ns is
0.50 LSB for one interval counted between two ring samples (section 6) at every corner, against
0.7 LSB, set by quantisation; the jitter in it is an estimate from `.noise`. Both come from
schematic cells until the drawn ring meets its LSB.

![LSB against corner](plots/lsb-corner.png)

![State widths at tt](plots/state-widths.png)

![Timestamp error against the hit's state](plots/ts-error-state.png)

### 4.5 Drawn ring core

The ring core (nine `dcell`, nine `dbuf`) is drawn by `layout/ring.tcl` on a closed loop in the
order 0 4 8 3 7 2 6 1 5, 32.0 x 24.0 um, and passes the kit's DRC and LVS (`signoff run
signoff/ring_core.toml`). Extracted with capacitance only, the bare core runs at 48.2 ps at ss,
29.8 ps at tt and 18.8 ps at ff. In the converter's ring bench, with its banks, taps and prescaler,
the extracted core gives 53.3 ps at ss 85 C and 33.1 ps at tt (extraction ratio 1.29 and 1.30),
over the 50 ps limit at ss, so the converter's benches still simulate the schematic ring
(`docs/notes/ring-layout-extraction.md`).

![Ring core layout](ring-layout.png)

### 4.6 Logic

The conversion logic (`rtl/conv_ctrl.sv`) goes through the kit's stock OpenROAD flow (`make flow`)
with a 4 ns `rclk`, timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with
a 5 % derate.

| figure | value |
|---|---:|
| worst setup slack, ns | +0.05 |
| worst hold slack, ns | +0.05 |
| routing violations (DRC and antenna) | 0 |
| cell area, um2 (plan: at most 15,000) | 70,183 |
| utilisation, % | 55 |
| registers | 408 |

The self-checking logic bench passes 19,856 checks over 2,931 hits with no failure, and no output
is unknown after reset; `READY` rises at most 45.5 ns after `EN`.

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
0) and a feed-forward input. The feed-forward advance is stepped over nine points in both edge
directions, and the tangent of t_d against the advance at the ring's own advance gives t_dmax and eta.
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
1/(1 + 3 eta) of each stage's timing error in the ring's phase. The single-shot precision is the rms
spread of a 100 ns interval counted in ring states, from a random ring phase, with that jitter,
taken as the worst over interval lengths stepped across one LSB. The difference of two stamps
carries the quantisation of four ring samples, the hit and edge k of each, so its spread is larger.
The timestamp error is the worst difference of two samples' quantisation errors over every hit phase
and reference phase, from the state widths. The same reading is available for ring-bench wave files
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
| t_dmax (tangent at the ring's advance), ps | 33.24 | 52.79 | 19.99 | 36.83 | 45.45 |
| t_d at zero advance, ps | 33.56 | 52.98 | 20.03 | 36.70 | 46.01 |
| eta | 0.355 | 0.369 | 0.423 | 0.304 | 0.395 |
| Delta, ps | 58.9 | 92.4 | 37.8 | 70.7 | 73.2 |
| feed-forward advance at the ring, ps | 19.8 | 31.3 | 9.7 | 20.8 | 28.9 |
| model DNL, worst, LSB | 0.008 | 0.006 | 0.012 | 0.006 | 0.008 |
| ring DNL, worst, LSB | 0.013 | 0.010 | 0.016 | 0.012 | 0.011 |
| stage jitter (estimate), fs | 41.7 | 87.9 | 26.5 | 60.2 | 65.8 |
| ring jitter over 100 ns (estimate), ps | 1.25 | 2.05 | 0.93 | 1.80 | 1.63 |
| single-shot precision (`ssp`), LSB | 0.500 | 0.499 | 0.497 | 0.497 | 0.498 |
| timestamp error, worst, model widths, LSB | 1.009 | 1.007 | 1.013 | 1.006 | 1.010 |
| timestamp error, worst, ring widths, LSB | 1.020 | 1.017 | 1.026 | 1.022 | 1.019 |
| CPU time of the bench, s | 88 | 107 | 79 | 98 | 101 |

The feed-forward is ahead by 0.6 to 0.75 t_d, not the 1.5 t_d of the design budget, because the
loaded buffer's Delta is 2.2 to 2.4 t_d. The ring still runs 1.28 times faster at tt than with no
advance. The precision is set by quantisation (at most 0.5 LSB for an interval that ends mid-state),
and the estimated jitter adds little. The drawn cells are not in the converter's configuration yet (4.5). When `dcell`, `dbuf` and
the latch and tap cells get `layout` keys, the bench characterises their extracted netlists with
the same code. When the ring core is listed as the cell `ring` in the bench's `cell` list, the
bench simulates it in place of `spice/ring.sp` and adds its wiring, beyond the cells' own port
capacitance, to each fixture net.
