# Ring core layout: extraction ratio and size

**Failure.** The first drawn ring core (layout/ring.tcl) matches spice/ring.sp in
LVS and passes the kit's KLayout DRC, but its extracted LSB at ss is far above the
plan's 47 ps: in the ring bench, 63.6 ps at ss against 41.3 ps on the schematic
with its estimated wire loads, and 39.4 ps at tt against 25.5 ps. The extraction
ratio is 1.54 at both corners, against the 1.17 that the 50 ps row allows at ss
(design review, W10). The core is 39.0 x 32.9 um, against the plan's 32 x 24 um.

**Cause.** Wire capacitance. Each cell output node carries about 1.5 fF of wiring
inside its cell, and the schematics had budgeted 2 fF (dcell) and 4 fF (dbuf) in
all. The core's routing adds 6 to 11 fF more to every dcell output (mean 9.6 fF,
Magic, capacitance only) and 6 to 10 fF to every dbuf output. The cells are drawn
on a 0.41 um column grid (one column per terminal) and are 5.43 um wide, so a
direct wire, which spans two stage pitches, is about 11 um of Metal3 in a channel
between a row's dcells and dbufs, reached by Metal2 and Metal4 stubs about 3 um
long; the pairs that join the two rows cross the core on Metal4 (about 20 fF on
n0, n4, p6 in the first cut). An intrinsic node of about 4 fF (gates and drains)
against 8 to 10 fF of wire gives the factor of about 2.2 that the bare core shows.

**Attempts** (each one run; the ring bench is the converter's, with banks, taps and
prescaler; ring_core is the bare core's own bench, benches/ring_core.sp):

| attempt | core size | dcell node wiring (mean) | bare core LSB ss / tt | ring bench LSB ss / tt |
|---|---|---|---|---|
| schematic, estimated wire loads 2 fF / 4 fF | - | 2 fF (estimate) | - | 41.33 / 25.53 ps |
| schematic, no wire loads | - | 0 | 26.57 / 16.87 ps | - |
| 1: channel tracks and row-joining columns at 0.41 um pitch | 34.2 x 26.4 um | 12.6 fF | 64.11 / 39.63 ps | ss: no value (the post-script's 3 ns window) |
| 2: the same at 0.82 um pitch, less coupling | 39.0 x 32.9 um | 9.6 fF | 58.30 / 36.00 ps | 63.57 / 39.43 ps |

Attempt 2 is kept: the LSB is a row of the specification, the size a budget of
the plan. Bare core at ff: 25.0 ps (attempt 1), 22.7 ps (attempt 2).

Ring bench, attempt 2, extracted core listed in signoff/birch_tick.toml
(`signoff sim signoff/birch_tick.toml ring --corner ss` and `--corner tt`, one
process each, 1238 and 1272 CPU seconds for 22 runs each):

| corner | lsb | startup | dnl (20 samples) | coarse margin |
|---|---|---|---|---|
| tt 27 / -40 / 85 C | 39.43 / 38.39 / 39.94 ps | 1.03 / 1.00 / 1.05 ns | 0.38 to 0.65 LSB | -10.4 states |
| ss 85 / -40 C | 63.57 / 63.24 ps | 1.64 / 1.62 ns | 0.37 to 0.64 LSB | not measured |

At ss the bench's post-script stops: its 3 ns window holds fewer than three
periods at 63 ps. The ss figures above come from the same script's figures()
over 2.5 ns to the end of the 10 ns wake (bank A held from 5.5 ns included),
read from the runs' wave files. The coarse margin fails because the Johnson
change zones, in states, move with the LSB (jp at 9.1 to 9.4 states, jl at 0.5
to 0.7 at tt, against 13.0 and 4.2 on the schematic) while the logic's switch
points stay where the schematic put them.

**Fix (not done).** Spacing and coupling alone cannot reach 47 ps: attempt 2 left
about 8 fF of wire per node. What remains is length. A core that meets the row
needs stages about half as wide (cells drawn with shared diffusion and gates on a
0.53 um pitch, not one column per terminal), the direct and feed-forward pairs
running over the cells instead of in a separate channel, and the row-joining pairs
kept short by a layout whose loop turns at the rows' ends within one pitch.
Sizing the cells up instead costs static power that the active power row has
no room for.

**Since.** Until a redrawn core meets the row, the converter's configuration
(signoff/birch_tick.toml) lists no layout: its ring, tdc and standby benches
simulate the schematic ring with its estimated wire loads, whose coarse windows
and timing were placed for that ring. The drawn core's DRC, LVS, bare-core LSB
and size are judged in signoff/ring_core.toml, against netlists of dcell and dbuf
without the wire-load estimates (build/lvs, made by the Makefile).
