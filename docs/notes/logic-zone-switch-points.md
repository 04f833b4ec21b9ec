<!-- ===================================================================
     logic-zone-switch-points.md : jp and jl windows from the zones
     =================================================================== -->
# conv_ctrl: Johnson copy read across its own change zone

## Failure

With the two switch points exchanged (jp read from the switch point after jl's zone, jl from the one
after jp's), the logic bench at a 30 ps LSB failed 240 of 1343 checks: stamps came out about 18 LSB
off and CAL 18 states off, a whole ring cycle, for samples in the read copy's own zone.

## Cause

Each copy must be read in the part of the code away from its own zone: jp from the gap after its
zone (where it has settled) to the gap after jl's, jl for the rest. Exchanged, each copy is read
across the states in which it changes. jl also copies the count that jp held before jl's own clock
edge, so where jl's zone comes round before jp's (`JL_ZONE_FIRST` below `JP_ZONE_FIRST`), jl reads
one count behind jp, and the per-state table adds that lag back.

## Fix

`SWITCH_JP` lies in the gap after jp's zone and `SWITCH_JL` in the gap after jl's, each on the whole
state farthest from both zone edges, and elaboration fails where a zone edge comes nearer than 1.5
states to either (`g_zone_margin`), or where the zones overlap. The exchanged placement now stops at
elaboration. The bench runs the default zones, zones moved by jlatch offsets of -4 to +4 states,
narrow zones, a jp zone that wraps past 18, and unequal gaps.
