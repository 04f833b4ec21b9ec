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
| 3: no channel: tracks over the dcells at 0.82 um, row-joining columns inside the core | 32.0 x 29.1 um | 7.7 fF | 55.10 / - ps | - |
| 4: as 3 at 0.53 um pitch | 32.0 x 23.9 um | 7.9 fF | 54.08 / - ps | - |
| 5: as 4, the dbuf's outputs leave from its drain columns beside the reset gates, not beside its inputs | 32.0 x 22.9 um | 7.0 fF | 49.38 / 30.52 ps | - |
| 6: as 5 at 0.60 um pitch | 32.0 x 24.0 um | 6.9 fF | 48.95 / 30.26 ps | - |
| 7: as 6, the dbuf's pd on Metal5, its reset-gate landings on Metal2, its output wires clear of the reset ties | 32.0 x 24.0 um | 6.8 fF (dbuf nodes 7.0 fF) | 48.37 / 29.90 ps | 53.45 / 33.22 ps |
| 8: as 7, no vss plane between the dcell's and the dbuf's rails under the tracks | 32.0 x 24.0 um (767 um2) | 6.8 fF (dbuf nodes 7.0 fF) | 48.23 / 29.81 ps | 53.31 / 33.12 ps |

Attempt 2 was kept until attempt 8, which is kept now: the core meets the bare-core
row and the plan's 32 x 24 um (766.6 um2 against 768), but not the ring bench's
50 ps at ss. Bare core at ff: 25.0 ps (attempt 1), 22.7 ps (attempt 2), 21.41
(3), 21.04 (4), 19.28 (5), 19.11 (6), 18.89 (7), 18.83 ps (8); the tt figures of
attempts 3 and 4 were run but not read before the next change. The ring bench was
run on attempts 7 and 8 only. Tried and dropped, each one
run: on attempt 5, the tracks in reverse order, nearest the dbufs first (49.58 ps
at ss); on attempt 7, the tracks ordered by their distance from the dcells'
landings (48.89 ps), row-joining columns kept 1 um apart (48.98 ps: the
tracks grow longer than the coupling they save); rst on a Metal5 track of its own
(49.05 ps, and Metal3 spacing errors); the dcell's outputs from its drain
columns 4 and 8, beside the feed-forward inputs instead of the primary ones
(48.73 ps); the dcell's outputs from their pMOS-side ends (48.69 ps: longer
wires). All bare-core figures are `signoff run
signoff/ring_core.toml` on 2026-12-22, Magic, capacitance only; wiring per node
is the sum of each output node's extracted capacitances in that run's netlist.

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

**Redraw (attempts 3 to 8).** The routing channel is gone: each row's dbuf sits
on its dcell's side, their vss rails joined, and the nine tracks a row run over the
dcell between its centre-side pads and the dbuf's landings. The pairs that join the
two rows cross the dcells on Metal4 columns between their terminals instead of
wrapping round the loop's ends (in attempt 2 those were about 20 fF on n0, n4,
p6). At the old 0.82 um track pitch that took the core from 39.0 x 32.9 to 32.0 x
29.1 um (32.0 x 24.0 um at 0.60 um) and the mean wiring of a dcell node from 9.6
to 7.7 fF, but the LSB only from 58.3 to 55.1 ps: the wire
lengths stayed, set by the 5.43 um stage pitch. The largest single gain was
coupling, not length. With the dbuf's output landings beside its input landings
(columns 0 and 1, 12 and 11), the two Metal4 wires ran side by side into the
tracks, and an input and its buffer's output move in opposite directions, so the
coupling counts twice (Miller): about 2.4 fF between p2 and b_n2. Moving the
outputs to the drain columns beside the reset gates (4 and 8) took 4.7 ps off
at ss (attempt 5). Attempt 7 moves the dbuf's pd track from Metal3, where it
lay between the two output tracks at 0.41 um, to Metal5, and its output wires
off the reset ties' Metal2; attempt 8 leaves the ground between the two rails
under the tracks empty.

Ring bench, attempt 8, with the extracted dcell, dbuf and ring core in a scratch
copy of signoff/birch_tick.toml (`signoff sim SCRATCH ring --corner ss --samples 0
-j 1`, 116 CPU seconds for 3 runs; `--corner tt`, 139 CPU seconds for 3 runs; the
nominal runs only, no mismatch samples; attempt 7 gave 53.45 and 53.13 ps at ss,
33.22 ps at tt):

| corner | lsb | startup | dnl max | coarse margin |
|---|---|---|---|---|
| tt 27 / -40 / 85 C | 33.12 / 32.25 / 33.56 ps | 0.88 / 0.85 / 0.90 ns | 0.30 LSB | -0.55 / -0.47 / -0.48 states |
| ss 85 / -40 C | 53.31 / 52.97 ps | 1.40 / 1.38 ns | 0.30 LSB | not measured |

At ss the bench's post-script stops in its Johnson zones (jp changes fewer than
eight times in its window); the ss figures come from the same script's figures()
over 2.5 to 5.5 ns after the wake, read from the runs' wave files. The extraction
ratio is 1.29 at ss and 1.30 at tt (against 1.54 for attempt 2 and the 1.17 that
the 50 ps row allows at ss). The coarse margin still fails at tt: the jp zone
lies at 10.55 to 10.99 states and jl at 1.88 to 2.14, against 13.0 and 4.2 on the
schematic, while the logic's switch points stay where the schematic put them.

**Fix (not done).** About 6.8 fF of wire a node remains, against the schematics'
2 fF and 4 fF; about 1.5 fF of it is inside the dcell and 3.2 fF inside the
dbuf. The bare core needs about 45 ps at ss for the ring bench's 50 ps. The
stage pitch is what is left: the cells are at the limit of a layout with one
0.41 um column per terminal (six gates and seven contact columns a strip), so a
cell half as wide needs its terminals reached from both sides of its strips,
inputs toward one row of tracks and outputs toward another, with gates on a
0.52 um pitch; the direct and feed-forward wires would then shrink with the
pitch. Adjacent tracks should also carry pairs that do not switch against each
other.

**Since.** Until a redrawn core meets the row in the ring bench, the converter's
configuration (signoff/birch_tick.toml) lists no layout: its ring, tdc and standby
benches simulate the schematic ring with its estimated wire loads, whose coarse
windows and timing were placed for that ring. The drawn core's DRC, LVS, bare-core
LSB and size are judged in signoff/ring_core.toml, against netlists of dcell and
dbuf without the wire-load estimates (build/lvs, made by the Makefile).
