* ======================================================================
* prescaler.sp : Johnson divide-by-eight clocked by the ring taps
* ======================================================================

.subckt prescaler clkc clkh rst jp0 jp1 jp2 jp3 jl0 jl1 jl2 jl3 div vdda vss

* clock buffers
xbc clkc ckc vdda vss clkbuf
xbh clkh ckh vdda vss clkbuf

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

.ends prescaler
