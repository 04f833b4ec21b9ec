<!-- ===================================================================
     latch-pseudo-nmos.md : the pseudo-NMOS sampling latch, first cut
     =================================================================== -->
# Latch: pseudo-NMOS redesign, tracking, rise/fall symmetry, supply

The static CMOS latch (29 devices) became a pseudo-NMOS sampling latch of 20 devices: a DCVSL
front end on the rail pair with one pair of long-channel loads gated by `pd`, an NMOS pass pair on
`g`, a weak keeper, and a gated output (q low while g is high, the sample once g falls) with an
unloaded twin. Three failures were met on the way; each is below with its cause and fix. Figures
are from `signoff sim ... latch` on the schematic (bench `latch`, run folders `build/signoff/h2_latch_corners` and `h2_latch_temps`).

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

| corner | ap_rise_ps | ap_fall_ps | ap_diff_ps | tq_ns | track_frac |
|---|---|---|---|---|---|
| tt 1.20 V 27 C | -128.3 | -129.1 | 0.78 | 0.143 | 0.88 |
| ss 1.08 V 85 C | -204.6 | -205.2 | 0.55 | 0.238 | 0.52 |
| ff 1.32 V -40 C | -85.1 | -85.6 | 0.48 | 0.086 | 0.82 |
| sf 1.08 V -40 C | -179.1 | -180.5 | 1.40 | 0.153 | 0.85 |
| fs 1.08 V 85 C | -157.0 | -157.9 | 0.89 | 0.196 | 0.84 |
| tt 1.20 V -40 C | -127.1 | -128.0 | 0.88 | 0.136 | 0.92 |
| tt 1.20 V 85 C | -131.8 | -132.5 | 0.68 | 0.146 | 0.83 |

A negative aperture means the pair must cross that long before g's half-supply fall; the offset is
the same for all nine latches and for both banks, so it cancels. sf misses the 1 ps aim by 0.4 ps
(the aim is set at ss). The load current is 22.2 uA at ff (-40 C, 1.32 V) and 7.1 uA at ss.

## Supply at tt (schematic, bench `latch`, tt)

| cell | transparent (g high) | power-down |
|---|---|---|
| latch | 13.25 uA (15.9 uW; 18 latches 0.286 mW) | 0.12 nA, q at 0.00 V |
| jlatch | 0.24 nA (no static path) | 2.3 nA |

In power-down the loads are off, the input that is high holds its front-end node low and the cross
pair holds the other high, `MCL` pulls yb low, the keeper takes y high, and with g held low by the
gate driver q sits low; no node floats and nothing conducts.

## Open: the input load still moves with g

`cin_delta_af` (charge into dp over a 30 ps edge and 60 ps after it, g high less g low) is -36 aF
(ff) to -100 aF (fs) on about 800 aF. The input devices' sources are on vss and their drains stay on
the live front end, but with g high the front-end node also drives y and the keeper through the pass
device, so it swings more slowly and the Miller charge through the input device's overlap is
smaller during the edge. The ring bench's period shift with a bank held is the judge (R11, 50 ppm);
the lever is a buffer between the front end and the pass pair, or a smaller input device.

## Open: 20 devices against an aim of about 14

Front end 6 (two loads, the cross pair, two inputs), pass pair 2, keeper 4, power-down clamp 1,
gated output with its twin 7. Without the cross pair the latch did not follow the ring (failure 1);
without the twin the rise/fall gap was 13.6 ps at ss (failure 3). The bank is 18 x 20 + 16 x 12 =
552 devices against 938 in the first cut.
