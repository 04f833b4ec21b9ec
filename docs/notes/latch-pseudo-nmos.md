<!-- ===================================================================
     latch-pseudo-nmos.md : the pseudo-NMOS sampling latch, first cut
     =================================================================== -->
# Latch: pseudo-NMOS redesign, tracking, rise/fall symmetry, input load, supply

The static CMOS latch (29 devices) became a pseudo-NMOS sampling latch, first of 20 devices and now
of 18: a DCVSL front end on the rail pair with one pair of long-channel loads gated by `pd`, two NMOS
writes whose gates are the front-end nodes, one tail on `g`, a keeper, a power-down clamp and a gated
output (q low while g is high, the sample once g falls). The failures met on the way are below, each
with its cause and fix. Figures are from `signoff sim ... latch` on the schematic (bench `latch`);
the first cut's runs are in `build/signoff/h2_latch_corners` and `h2_latch_temps`, the present
cell's in `build/signoff/h2b_latch_CORNER`.

## Failure 1: the latch did not follow the ring

A front end of plain pseudo-NMOS inverters (loads 0.15/0.4 um, inputs 0.3 um) with the pass pair
and keeper behind it left y and yb half-way (0.26 V and 0.32 V) 150 ps after a rail edge (tt, hand
run of the bench's first form). Cause: with g high the keeper is tied to the front-end node through
the pass device, so the rising node (13 uA load) has to wait for the keeper to flip, and the keeper
flips only as fast as the far side can pull it down against a 0.15 um PMOS. Fix: a cross-coupled PMOS
pair (0.2 um) in the front end, as in `dbuf`; the rising node now rises with the falling one, and
the same pair holds both nodes in power-down, where an input is always on. Figure `track_frac` (the
swing of y at each ring edge, as a fraction of the supply): 0.82 at ff with edges every 150 ps, 0.88
at tt (240 ps), 0.52 at ss with edges every 300 ps, faster than the ss ring (about 390 ps).

## Failure 2: the aperture reference held the buffer's own skew

Measured from dp's half-supply crossing, the rising and falling apertures differed by 22 ps (tt) and
39 ps (ss). Cause: a `dbuf` rail falls fast and rises slowly, so dp crosses half supply early when it
falls and late when it rises; any differential latch decides on the pair, so the gap is the buffer's
skew, not the latch's. Fix: the bench measures the rail pair's crossing at zero difference, where
the ring bench (`ring_post.py`) places a state change, so the latch is judged where the state
changes.

## Failure 3: the output stage loaded one keeper node

With the gated NOR on y alone, the rising aperture came 13.6 ps before the falling one (ss, hand
run). Cause: y carried the NOR's gates and its switching kick, yb did not, so y followed ap more
slowly than yb followed an. Fix: an unloaded twin stage on yb (its output carries the same 5 fF) and
one shared PMOS on g for both stacks, so both keeper nodes see the same load and the same kick.
The twin was removed in the present cell (failure 5).

## Failure 4: the input load moved with g (R11)

With a pass pair between the front end and the keeper, dp's input capacitance changed by -36 aF (ff)
to -100 aF (fs) between g high and g low (`cin_delta_af`, charge into dp over a 30 ps edge and 60 ps
after it, on about 800 aF), and the whole core's ring period moved by 1715 ppm at tt between bank A
held and open (ring bench `held_shift_ppm` at tt, schematic), against 50 ppm. Cause: the input devices'
sources were on vss, but with g high the front-end node also drove y and the keeper through the pass
device; it swung more slowly, so the Miller charge through the input device's overlap came later.
Fix: the pass pair became two NMOS writes, gate on an (pulls y) and gate on ap (pulls yb), over one
shared tail on g. The front-end nodes drive only gates whose sources do not follow g, so nothing they
drive changes with g. The tail costs one device over the pass pair; the twin output stage (3 devices)
is gone, so the cell went from 20 to 18 devices.

## Failure 5: without the twin, y was slow again

With equal writes (0.3 um) the rising aperture came 11.7 ps before the falling one (tt, hand run of
the bench), the y/yb load imbalance of failure 3. Fix: a wider y-side write (0.7 um against 0.5 um)
makes up for the output gates on y. A width ratio is not a load twin: it cancels at ss (0.1 ps) but
leaves 2.0 ps at sf, 3.3 ps at tt and ff and 6.0 ps at fs (table), unmet beside R10. Lever for the
next cut: a gate dummy on yb sized as the NOR's inputs (one device, 19 in all) and equal writes.

| corner | ap_rise_ps | ap_fall_ps | ap_diff_ps | tq_ns | track_frac | cin_delta_af | cin_af | i_static_ua | i_pd_na |
|---|---|---|---|---|---|---|---|---|---|
| tt 1.20 V 27 C | -129.9 | -126.6 | -3.35 | 0.134 | 0.94 | -2.2 | 878 | 13.3 | 7.6 |
| ss 1.08 V 85 C | -208.4 | -208.5 | 0.13 | 0.224 | 0.26 | -2.0 | 768 | 7.2 | 8.9 |
| ff 1.32 V -40 C | -83.0 | -79.7 | -3.31 | 0.080 | 0.88 | -6.2 | 942 | 22.2 | 6.1 |
| sf 1.08 V -40 C | -165.7 | -167.7 | 1.98 | 0.142 | 0.97 | -3.8 | 836 | 12.9 | 6.3 |
| fs 1.08 V 85 C | -170.4 | -164.5 | -5.99 | 0.184 | 0.82 | -2.3 | 851 | 7.9 | 9.7 |

A negative aperture means the pair must cross that long before g's half-supply fall; the offset is
the same for all nine latches and for both banks, so it cancels. `track_frac` is the swing of y at
the end of each ring state (edges every 150 ps at ff, 240 ps at tt, 300 ps at 1.08 V); at ss y
settled about 200 ps after the rail edge in a hand run of the bench, later than the bench's 300 ps
state less the buffer's delay, but within the ss ring's state of about 390 ps. `cin_af` rose by about 80 aF because the front end now swings faster.
The ring bench (`held_shift_ppm`, the judge of R11) has not been run on this cell.

## Supply at tt (schematic, bench `latch`, run `h2b_latch_tt`)

| cell | transparent (g high) | power-down |
|---|---|---|
| latch | 13.29 uA (18 latches 0.287 mW) | 7.6 nA, q at 0.00 V |
| jlatch | 0.09 nA (no static path) | 0.07 nA |

In power-down the loads are off, the input that is high holds its front-end node low and the cross
pair holds the other high, `MCL` pulls yb low, the keeper takes y high, and with g held low by the
gate driver q sits low; no node floats. The 6 to 10 nA a latch (was 0.12 nA) is subthreshold
leakage; its path was not traced (a likely one is the tail's, its drain taken high through a write
that is on).

## Device count

Front end 6 (two loads, the cross pair, two inputs), writes and tail 3, keeper 4, power-down clamp 1,
gated output 4: 18 devices against an aim of 16. The R11 fix itself costs one device (tail) over the
pass pair; the rest of the gap is the clamp and the NOR's series PMOS. The bank is 18 x 18 + 16 x 13 =
532 devices against 552 in the first pseudo-NMOS cut and 938 in the static first cut.
