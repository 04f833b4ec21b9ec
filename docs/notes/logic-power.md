<!-- ===================================================================
     logic-power.md : conversion logic power against its budget
     =================================================================== -->
# conv_ctrl: logic power over its budget

## Failure

By Liberty at typical, on a gate-level replay of the steady-rate bench (`make logic-power`: 30 ps
LSB, banks transparent while open, 2 us window), the first logic drew 1.25 mW with no hits, 1.66 mW
at 5 hits/us and 2.46 mW at 15 hits/us, about 80 pJ a hit (1.04, 1.48 and 2.35 mW with banks that
read x while open). The IP's 7 mW leaves the logic about 0.6 mW at 15 hits/us.

## Cause

- Every cycle, bank B was decoded and written into an eight-entry history. Each entry's clock
  parked low, where every change of the shared data costs the flop's D pin about 10 fJ, and the
  decoded word changed twice a cycle as the bank opened and closed.
- Synthesis moved the open-bank masks past the first gates (see `logic-bank-input-masks.md`), so
  the decoders toggled at ring speed while a bank was open.
- The coarse counter clocked all its 10 registers on every div edge, and 16 registers ran on rclk.
- Each hit clocked a three-stage scan pipeline of about 70 registers for eight cycles and the
  divider's 42 registers for seven, and shared gated clocks also clocked registers that held.

## Fix

- Bank B is kept raw in four entries written one a cycle: its 13 code and Johnson bits on the
  falling edge, its 6 counter bits on the rising edge. Both clocks park high, and the entries are
  frozen from the stamp until sample k+8.
- Each bank input meets one kept NAND gate, and nothing else, while the bank is open.
- C counts modulo 32 (D stays below 4096 states), and each counter bit is clocked only on the edge
  that flips it.
- Per hit, only the samples a stamp needs are decoded: two for most hits, three at most, then
  sample k+8. Every register group has its own clock gate, token chains time the sequence, and each
  quotient digit lands in its own pair of registers.

The logic now draws 0.50, 0.67 and 1.00 mW (0.53, 0.70 and 1.04 mW with banks reading x), about
33 pJ a hit, on 331 registers and 1945 cells (463 and 2118 before).

## Since calibration runs in frames

The same runs (`make logic-power`, 30 ps LSB, latch outputs at 0 while their bank is open, typical
Liberty, 2 us window) give 0.465, 0.665 and 1.049 mW at 0, 5 and 15 hits/us, 38.9 pJ a hit, on 407
registers and 3704 cells. The stamp no longer reads a history, but a frame takes bank B every eight
cycles, and the period is estimated from the frame.

- Every cycle, about 0.25 mW: C's capture on each rising edge (6 flops, 57 uW), the div domain
  (count, its parity and the copy, 45 uW), bank B's open request and the frame phase (46 uW), the
  late sample's D pins (23 uW, see `logic-bank-input-masks.md`), `hit_meta` (11 uW) and the clock
  gates with the rclk inverter (about 60 uW). The stamp and frame stages sit behind one falling-edge
  gate each, and stamps and frames have token clocks of their own, which took the figure with no
  hits from 0.50 to 0.45 mW; the binary phase count, whose low bit gives openb through one XOR,
  costs 15 uW of that back.
- Every frame, about 0.13 mW: the taken sample (23 flops, 47 uW), the two frame states, their
  difference, D and the period estimate.
- Per hit, the two dividers take about 14 pJ (six radix-4 steps, their counters, the quotient
  digits and D, 2D, 3D), the rest of the stamp (samples, decode, span, cases, arming) about 25 pJ.

## Not met

0.6 mW at 15 hits/us is not reached. Of the 0.50 mW with no hits, about 0.40 mW goes to taking
each bank-B sample into the history (19 register writes a cycle, their clock gates, the pointers
and the hold gates), which every stamp needs because k-1 and k are known only after the hit; the div
domain takes 0.05 mW. Per hit, the divider takes about 12 pJ, and meeting the slow corner cost about
10 pJ (see `logic-slow-corner.md`).

Still not met with frames: 0.3 mW with no hits and 15 pJ a hit. The per-cycle part alone is near
0.25 mW, and the divider near 14 pJ; meeting both needs C captured only for the samples that are
taken, a cheaper division (one divider, or a reciprocal of D per frame paid for by fewer stamp
stages), and fewer registers in the stamp path.

## Since the stock flow (size and power, still not met)

Each figure below is `make logic-power` (gate-level replay, typical Liberty, 2 us window) and the
project's synthesis (`make synth`, typical Liberty), run of 2026-12-22.

| version | registers | cells, um2 (make synth) | mW at 0, 5, 15 hits/us | pJ a hit |
|---|---|---|---|---|
| frames (before the flow) | 407 | about 52,300 | 0.465, 0.665, 1.049 | 38.9 |
| falling-edge gates one cell from rclk (`logic-flow-clock-gates.md`) | 407 | 52,177 | 0.450, 0.645, 1.018 | 37.9 |
| and the open request as a multiplexer after a phase bit on rclk itself (`logic-flow-openb.md`) | 407 | 52,132 | 0.449, 0.644, 1.018 | 38.0 |

The changes the flow needed took 15 uW off the figure with no hits: the stage-wide gates and the
`rclk` inverter that fed them toggled every cycle, more than the 20 gate inputs now on `rclk`.
In the `tdc` bench (tt, wake 1, run of 20:45, with the last of these) the logic draws 1.78 mW of
the IP's 8.07 mW.

In the stock flow, synthesis for area (`ABC_AREA`) gives 60,800 um2 of cells before placement
against 66,100 with its default script; after the timing repair, tree and fill the routed logic
holds about 70,000 um2 of cells (`make flow`), against the plan's 15,000.

What the budget needs is not a trim. Of the 407 registers, the two dividers hold about 118 (each:
remainder 12, D 12, 3D 14, quotient 12, step count, numerator bits, run count), the frame path about
95 (the taken sample 23, two frame states 26, two D slots 24, the differences, D/8 and its count
modulo 18), and the stamp's decode, span and case stages about 90. 0.015 mm2 is about a third of
this, so the next design has to share one datapath among the stamp's stages and the division: a
single divider (one stamp at a time needs a division shorter than the 5-cycle dead time, so three
bits a step or a reciprocal of D formed once a frame), the frame's D kept as one state and one
difference, and the decode done once into one register per sample. The per-cycle part (about
0.25 mW: C captured on every rising edge, the div domain, bank B's open request and frame phase,
the late sample's D pins) sets a floor near the 0.3 mW idle budget by itself; C captured only for
the samples that are taken needs the take decided before the rising edge, which an armed idle
state does not allow.
