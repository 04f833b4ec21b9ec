* prescaler bench: Johnson change zones against the ring, copy setup, counter speed
*
* The ring wakes with its real taps on buffer 0, tap loads on buffers 1
* to 8, the prescaler and both banks' loads (two sampling latches per
* rail pair, two Johnson latches per Johnson bit), both banks open.
* A second prescaler, clocked by a sweep of rising frequency, shows the
* highest clock at which its count and copy still step correctly.
* johnson_zones.py reads prescaler_wave.txt.

vdda vdda 0 {vdd}
vgnd vss 0 0

* ---------------------------------------------------------------------
* enable: 50 ohm, 50 ps edge, 8 ns awake
* ---------------------------------------------------------------------
ven en_src 0 pwl(0 0 2n 0 2.05n {vdd})
ren en_src en 50
cen en 0 2f
xen en pd rst rstb lrst_n vdda vss enbuf

* ---------------------------------------------------------------------
* ring, taps and tap loads
* ---------------------------------------------------------------------
xring   b_p0 b_p1 b_p2 b_p3 b_p4 b_p5 b_p6 b_p7 b_p8
+       b_n0 b_n1 b_n2 b_n3 b_n4 b_n5 b_n6 b_n7 b_n8 pd rst rstb vdda vss ring
xtc0    b_p0 b_n0 clkc pd vdda vss tap
xth0    b_n0 b_p0 clkh pd vdda vss tap
xtl1    b_p1 b_n1 pd vdda vss tapload
xtl2    b_p2 b_n2 pd vdda vss tapload
xtl3    b_p3 b_n3 pd vdda vss tapload
xtl4    b_p4 b_n4 pd vdda vss tapload
xtl5    b_p5 b_n5 pd vdda vss tapload
xtl6    b_p6 b_n6 pd vdda vss tapload
xtl7    b_p7 b_n7 pd vdda vss tapload
xtl8    b_p8 b_n8 pd vdda vss tapload

* ---------------------------------------------------------------------
* prescaler; div into one logic clock pin and its wire
* ---------------------------------------------------------------------
xpre    clkc clkh rst jp0 jp1 jp2 jp3 jl0 jl1 jl2 jl3 div vdda vss prescaler
xcdiv   div vss cparasitic c=5f

* ---------------------------------------------------------------------
* bank loads as in core.sp, both banks open
* ---------------------------------------------------------------------
vga ga 0 {vdd}
vgb gb 0 {vdd}
xla0    b_p0 b_n0 ga qa0 pd vdda vss latch
xla1    b_p1 b_n1 ga qa1 pd vdda vss latch
xla2    b_p2 b_n2 ga qa2 pd vdda vss latch
xla3    b_p3 b_n3 ga qa3 pd vdda vss latch
xla4    b_p4 b_n4 ga qa4 pd vdda vss latch
xla5    b_p5 b_n5 ga qa5 pd vdda vss latch
xla6    b_p6 b_n6 ga qa6 pd vdda vss latch
xla7    b_p7 b_n7 ga qa7 pd vdda vss latch
xla8    b_p8 b_n8 ga qa8 pd vdda vss latch
xja0    jp0 ga ja0 pd vdda vss jlatch
xja1    jp1 ga ja1 pd vdda vss jlatch
xja2    jp2 ga ja2 pd vdda vss jlatch
xja3    jp3 ga ja3 pd vdda vss jlatch
xja4    jl0 ga ja4 pd vdda vss jlatch
xja5    jl1 ga ja5 pd vdda vss jlatch
xja6    jl2 ga ja6 pd vdda vss jlatch
xja7    jl3 ga ja7 pd vdda vss jlatch
xlb0    b_p0 b_n0 gb qb0 pd vdda vss latch
xlb1    b_p1 b_n1 gb qb1 pd vdda vss latch
xlb2    b_p2 b_n2 gb qb2 pd vdda vss latch
xlb3    b_p3 b_n3 gb qb3 pd vdda vss latch
xlb4    b_p4 b_n4 gb qb4 pd vdda vss latch
xlb5    b_p5 b_n5 gb qb5 pd vdda vss latch
xlb6    b_p6 b_n6 gb qb6 pd vdda vss latch
xlb7    b_p7 b_n7 gb qb7 pd vdda vss latch
xlb8    b_p8 b_n8 gb qb8 pd vdda vss latch
xjb0    jp0 gb jb0 pd vdda vss jlatch
xjb1    jp1 gb jb1 pd vdda vss jlatch
xjb2    jp2 gb jb2 pd vdda vss jlatch
xjb3    jp3 gb jb3 pd vdda vss jlatch
xjb4    jl0 gb jb4 pd vdda vss jlatch
xjb5    jl1 gb jb5 pd vdda vss jlatch
xjb6    jl2 gb jb6 pd vdda vss jlatch
xjb7    jl3 gb jb7 pd vdda vss jlatch

* ---------------------------------------------------------------------
* counter speed: clock swept from 1 to 8 GHz over the wake, copy on
* the opposite edge; each output loaded as by two Johnson latches
* ---------------------------------------------------------------------
.param tsw=2.3n fsw0=1g fsw1=8g ksw={(fsw1 - fsw0) / 7.7n}
bfck fck 0 v={vdd / 2 * (1 - tanh(6 * cos(6.2832 * (fsw0 * max(time - tsw, 0) + ksw / 2 * max(time - tsw, 0) ** 2))))}
bfckh fckh 0 v={vdd} - v(fck)
xfast   fck fckh rst fjp0 fjp1 fjp2 fjp3 fjl0 fjl1 fjl2 fjl3 fdiv vdda vss prescaler
xcf0    fjp0 vss cparasitic c=3f
xcf1    fjp1 vss cparasitic c=3f
xcf2    fjp2 vss cparasitic c=3f
xcf3    fjp3 vss cparasitic c=3f
xcf4    fjl0 vss cparasitic c=3f
xcf5    fjl1 vss cparasitic c=3f
xcf6    fjl2 vss cparasitic c=3f
xcf7    fjl3 vss cparasitic c=3f
xcf8    fdiv vss cparasitic c=5f

.include $ROOT/spice/ring.sp
.include $ROOT/spice/prescaler.sp
* tapload is not yet a listed cell: its netlist from make cells
.include $ROOT/build/cells/tapload.spice

.option klu
.save v(en) v(b_p0) v(b_p1) v(b_p2) v(b_p3) v(b_p4) v(b_p5) v(b_p6) v(b_p7) v(b_p8)
+ v(b_n0) v(b_n1) v(b_n2) v(b_n3) v(b_n4) v(b_n5) v(b_n6) v(b_n7) v(b_n8)
+ v(jp0) v(jp1) v(jp2) v(jp3) v(jl0) v(jl1) v(jl2) v(jl3) v(xpre.ckh) v(div)
+ v(xfast.ckc) v(fjp0) v(fjp1) v(fjp2) v(fjp3) v(fjl0) v(fjl1) v(fjl2) v(fjl3)
.tran 5p 10n
.control
run
set wr_singlescale
set wr_vecnames
wrdata prescaler_wave.txt v(en)
+ v(b_p0) v(b_p1) v(b_p2) v(b_p3) v(b_p4) v(b_p5) v(b_p6) v(b_p7) v(b_p8)
+ v(b_n0) v(b_n1) v(b_n2) v(b_n3) v(b_n4) v(b_n5) v(b_n6) v(b_n7) v(b_n8)
+ v(jp0) v(jp1) v(jp2) v(jp3) v(jl0) v(jl1) v(jl2) v(jl3) v(xpre.ckh) v(div)
+ v(xfast.ckc) v(fjp0) v(fjp1) v(fjp2) v(fjp3) v(fjl0) v(fjl1) v(fjl2) v(fjl3)
.endc
.end
