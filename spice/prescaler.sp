* ======================================================================
* prescaler.sp : Johnson divide-by-eight clocked by the ring taps
* ======================================================================
*
* jp changes a fixed lag after tap c, jl the same lag after tap h, half a
* ring period later; each change zone is narrow only if every Johnson
* bit rises and falls alike and carries the same load, so the loads that
* differ between bits are evened out here with wire-type capacitors.

.subckt prescaler clkc clkh rst jp0 jp1 jp2 jp3 jl0 jl1 jl2 jl3 div vdda vss

* clock buffers
xbc clkc ckc vdda vss clkbuf
xbh clkh ckh vdda vss clkbuf
* Untrimmed, jl's lag after F 9->10 came out 0.57 state shorter than jp's
* after F 0->1 (prescaler bench, tt, schematic). This trim on the copy's
* clock evens the two gaps between the zones and buys the copy setup time.
xtrim ckh vss cparasitic c=4.5f

* Johnson counter on clkc
* Flop 0 takes qb of flop 3, so the inversion costs no gate and no delay.
xp0 jp3b ckc rst jp0 jp0b vdda vss tspc
xp1 jp0  ckc rst jp1 jp1b vdda vss tspc
xp2 jp1  ckc rst jp2 jp2b vdda vss tspc
xp3 jp2  ckc rst jp3 jp3b vdda vss tspc

* copy on clkh, half a ring period later
xl0 jp0 ckh rst jl0 jl0b vdda vss tspc
xl1 jp1 ckh rst jl1 jl1b vdda vss tspc
xl2 jp2 ckh rst jl2 jl2b vdda vss tspc
xl3 jp3 ckh rst jl3 jl3b vdda vss tspc

* coarse count to the logic
xbd jp3 div vdda vss clkbuf

* equal loads: one flop input (about 1 fF) on every qb but jp3b, two on
* every jl bit (jp bits each feed the next flop and a copy flop)
xq0 jp0b vss cparasitic c=1f
xq1 jp1b vss cparasitic c=1f
xq2 jp2b vss cparasitic c=1f
xq4 jl0b vss cparasitic c=1f
xq5 jl1b vss cparasitic c=1f
xq6 jl2b vss cparasitic c=1f
xq7 jl3b vss cparasitic c=1f
xd4 jl0 vss cparasitic c=2f
xd5 jl1 vss cparasitic c=2f
xd6 jl2 vss cparasitic c=2f
xd7 jl3 vss cparasitic c=2f

* wire to both banks' Johnson latches, estimate
xw0 jp0 vss cparasitic c=3f
xw1 jp1 vss cparasitic c=3f
xw2 jp2 vss cparasitic c=3f
xw3 jp3 vss cparasitic c=3f
xw4 jl0 vss cparasitic c=3f
xw5 jl1 vss cparasitic c=3f
xw6 jl2 vss cparasitic c=3f
xw7 jl3 vss cparasitic c=3f

.ends prescaler
