<!-- ===================================================================
     johnson-lag.md : Johnson change zones, their width and their gaps
     =================================================================== -->
# Prescaler: wide Johnson change zones with unequal gaps

## Failure

In the first whole-circuit run at tt (one wake of the `tdc` deck cut at 172 ns, run by hand), the
second stamp carried CAL = 1239 where the ring made 1203.85 states between the two bank-B samples,
and bank B had latched jl = 1001, which is no Johnson code, at F = 4. The `prescaler` deck
run by hand with ngspice (schematic, tt, first-cut tap, tspc, clkbuf, latch and jlatch, full taps as
dummies, F read from b_p at half supply) puts the change zones at:

| copy | zone (F) | width |
|---|---|---|
| jp | 13.34 to 15.43 | 2.09 states |
| jl | 2.70 to 8.09 | 5.39 states |

with the copy flops' setup margin 63 ps (2.3 states). The first-cut review measured jp from 13.0
to 15.2 states after c at ff and 14.0 to 16.6 at sf, each zone up to 3.6 states wide.

## Cause

- The first-cut TSPC's output rose two gates after the clock (qb falls, q rises) but fell three
  gates after it (y falls, qb rises, q falls), so rising and falling bits changed about one state
  apart; jp0 to jp2 each fed a flop that jp3 did not, jp3b fed flop 0 while no other qb was loaded,
  and the jl bits fed no flop at all.
- The copy flops sample jp half a ring period after it is clocked, which leaves nine states less
  the TSPC's clock-to-output for the copy's setup. The first-cut input stage pulled its node up
  through two series PMOS after a discharged middle node, so a falling jp arrived too late for some
  copies: those jl bits changed a state or more late, or half-evaluated, which widened the jl zone
  to more than five states and let bank B catch a non-Johnson code.
- Taps c and h see different edges (c fires on b_n0 falling, ahead of b_p0's slower rise; h on b_p0
  falling), so jl's lag after F 9->10 differs from jp's after F 0->1 and the two gaps differ.

## Fix

- TSPC (`cells/tspc.sch`): the clocked PMOS of the input latch sits on top, so its middle node stays
  at vdda while d is high and the input node rises at once when d falls (copy setup). The y stage is
  wide (y falls fast, the late edge), the qb pull-down stack is narrowed to 0.6 um so that qb falls
  about as late as y, qb and q take to fall, and the output stage (2.4 / 1.6 um) drives two flops, two
  Johnson latches and the wire. Reset devices on rst hold y, n3 and n4 in power-down; the taps hold
  the clocks low there, so the input latch is static.
- Equal loads (`spice/prescaler.sp`): every qb but jp3b carries one flop input's worth (1 fF), every
  jl bit two (2 fF), every Johnson bit the same wire estimate (3 fF).
- Clock paths: the tap is one NOR stage on its inn rail (clk low in power-down, a pd device holding
  its middle node); the clock buffer is 0.8 / 0.4 then 2.4 / 1.2 um. Untrimmed, jl's lag came out 0.57
  state shorter than jp's at tt; 4.5 fF on the copy clock evens the gaps and adds copy setup time.
- Dummy taps (`cells/tapload.sch`, four devices for both dummy taps of one buffer): each rail sees
  the same inverter input as the real tap's, its output loaded as the real tap's output.

Runs (`prescaler` bench through `signoff sim`, schematic, with the pseudo-NMOS sampling latch of
`cells/latch.sch` and the first-cut `cells/jlatch.sch`; zones in F with their widths, copy setup
from the last jp change to the copy clock's edge at the copy flops, counter clock limit from the
swept second counter over this run's ring frequency):

| corner | jp zone | jl zone | gaps pl / lp | copy setup | counter clock limit |
|---|---|---|---|---|---|
| tt -40 C | 13.32 to 13.64 (0.32) | 4.49 to 4.77 (0.28) | 8.85 / 8.55 | 79.2 ps, 3.21 states | 1.84 × ring |
| tt 27 C | 13.24 to 13.51 (0.27) | 4.34 to 4.64 (0.29) | 8.83 / 8.61 | 84.0 ps, 3.32 states | 1.88 × ring |
| tt 85 C | 13.32 to 13.52 (0.20) | 4.33 to 4.68 (0.35) | 8.81 / 8.64 | 85.5 ps, 3.35 states | 1.90 × ring |
| ff -40 C | 13.56 to 13.87 (0.31) | 4.52 to 4.90 (0.38) | 8.65 / 8.66 | 49.7 ps, 3.11 states | 1.66 × ring |
| ff 85 C | 13.50 to 13.98 (0.48) | 4.42 to 4.91 (0.49) | 8.44 / 8.58 | 53.0 ps, 3.11 states | 1.72 × ring |
| ss -40 C | 13.40 to 13.68 (0.28) | 4.67 to 5.15 (0.48) | 8.99 / 8.25 | 132.4 ps, 3.24 states | 1.83 × ring |
| ss 85 C | 13.33 to 13.54 (0.21) | 4.48 to 4.87 (0.39) | 8.94 / 8.46 | 138.1 ps, 3.37 states | 1.84 × ring |
| sf -40 C | 14.36 to 14.60 (0.24) | 5.80 to 7.08 (1.28) | 9.20 / 7.28 | 76.4 ps, 2.62 states | 1.66 × ring |
| sf 85 C | 14.17 to 14.45 (0.28) | 5.22 to 5.99 (0.77) | 8.77 / 8.18 | 79.7 ps, 2.74 states | 1.65 × ring |
| fs -40 C | 12.98 to 13.37 (0.39) | 4.28 to 4.49 (0.21) | 8.91 / 8.49 | 113.3 ps, 3.40 states | 1.89 × ring |
| fs 85 C | 13.04 to 13.27 (0.24) | 4.15 to 4.46 (0.30) | 8.88 / 8.58 | 117.9 ps, 3.56 states | 1.89 × ring |

Union over all eleven runs (each corner at -40 and 85 C, tt at 27 C too), which one fixed window in the logic must live with: jp from
12.98 to 14.60 (1.62 states), jl from 4.15 to 7.08 (2.93 states), gaps 7.55 (jp to jl)
and 5.90 (jl to jp), coarse margin 2.95 states before the jlatches' aperture
is counted. The widest zone and the smaller gap both come from sf at -40 C, where the copy's setup
(2.62 states) is the least and a later jp edge stretches the copy's clock-to-output. The ring's
states around buffer 0 (real taps) differ from the rest (tap loads) by 1.6% of a state at most (ff, states 0, 1, 9 and 10).

Before the input latch was reordered, the same bench at sf gave a jl zone from 5.13 to 13.34: the
copy of a falling jp0, 75 ps after it, half-evaluated and changed after the copy clock fell.
