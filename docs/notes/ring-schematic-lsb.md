<!-- ===================================================================
     ring-schematic-lsb.md : ring sizing against the schematic target
     =================================================================== -->
# Ring: schematic LSB above the 32 ps target at ss

## Failure

The plan sizes the schematic ring for an LSB of at most 32 ps at the slowest corner, so that the
extracted ring keeps under the specification's 50 ps after the reference paper's extraction loss
(*A massively scalable Time-to-Digital Converter with a PLL-free calibration system in a commercial
130 nm process*, Section 3.1). The first cut of dcell and dbuf, with 2 fF of wire on each cell rail and
8 fF of buffer load standing in for the latches and taps, gave 47.8 ps at ss (1.08 V, 85 C, wcs),
29.3 ps at tt and 18.4 ps at ff, for 4.6 mW of ring and buffer at tt.

## Cause

A pseudo-NMOS rail rises through its load alone, so its delay is set by the load current against the
rail's capacitance, and its static power by the same current. Power times delay is fixed by the
capacitance: the wire on the cell rails (on the critical path) and the devices' own drains. A sweep
of the load, pull-down and buffer widths, run on the schematic with those estimated loads, showed:

| change                                        | ss LSB, ps | tt LSB, ps | tt ring power, mW |
|-----------------------------------------------|-----------:|-----------:|------------------:|
| first cut (load 1u, pull-downs 2u/1u)         | 47.8       | 29.3       | 4.56              |
| load 1.5u                                     | 39.0       | 24.1       | 5.95              |
| cross-coupled PMOS in the cell (DCVSL cell)   | 54.9       | 33.7       | 4.08              |
| cell rail wire 2 fF to 0.5 fF                 | 35.2       | 22.2       | 6.05              |
| pull-downs 1u/1u, load 1u, reset 0.15u (kept) | 41.0       | 25.0       | 4.55              |

Cross-coupling the cell slows it (contention and PMOS gate load, as the paper says). Wider loads buy
speed only at the power that the 7 mW row can't spare.

## Fix, and what is still open

The kept sizes (pull-downs 1u/1u, load 1u, minimum reset devices; buffer pull-down 1.2u, load 0.5u,
cross-coupled 1u) reach 41 ps at ss and 25 ps at tt on the schematic with estimated loads, 9 ps above the
32 ps target. The target stays unmet and is listed in the pending list; the extraction ratio, measured
once the ring core is drawn, decides how much of the 50 ps remains, and the wire on the cell rails is the
first thing the layout must keep short (every direct wire two pitches, every feed-forward one).
