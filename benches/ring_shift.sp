* ring shift bench: the ring period with bank A open and held, long windows
*
* The whole core loads the ring: its taps, both banks and the prescaler.
* Both banks are opened 1 ns after enable; bank A closes on a HIT edge
* 20 ns after enable, so the ring's period is seen with a bank open and
* held for 20 ns each, long enough to resolve a shift of 50 ppm. REFCLK
* stays low, so bank B stays open. Awake for 40 ns.

vdda vdda 0 {vdd}
vgnd vss 0 0
ven en_src 0 pwl(0 0 10u 0 10.00005u {vdd})
ren en_src en 50
cen en 0 2f
vhit hit_src 0 pwl(0 0 10.020u 0 10.02005u {vdd})
rhit hit_src hit 50
chit hit 0 2f
vref refclk 0 0
vopen open 0 pwl(0 0 10.001u 0 10.00105u {vdd} 10.002u {vdd} 10.00205u 0)

xcore en hit refclk open open
+ rclk lrst_n hitc ga gb div
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 ja0 ja1 ja2 ja3 ja4 ja5 ja6 ja7
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 jb0 jb1 jb2 jb3 jb4 jb5 jb6 jb7
+ vdda vss core

.include $ROOT/spice/ring.sp
.include $ROOT/spice/prescaler.sp
.include $ROOT/spice/core.sp

.save v(en) v(ga)
+ v(xcore.b_p0) v(xcore.b_p1) v(xcore.b_p2) v(xcore.b_p3) v(xcore.b_p4)
+ v(xcore.b_p5) v(xcore.b_p6) v(xcore.b_p7) v(xcore.b_p8)
+ v(xcore.b_n0) v(xcore.b_n1) v(xcore.b_n2) v(xcore.b_n3) v(xcore.b_n4)
+ v(xcore.b_n5) v(xcore.b_n6) v(xcore.b_n7) v(xcore.b_n8)
+ v(xcore.jp0) v(xcore.jp1) v(xcore.jp2) v(xcore.jp3)
+ v(xcore.jl0) v(xcore.jl1) v(xcore.jl2) v(xcore.jl3)

.options klu
.tran 5n 10.040u
.control
run
set wr_singlescale
set wr_vecnames
wrdata shift_wave.txt v(en) v(ga)
+ v(xcore.b_p0) v(xcore.b_p1) v(xcore.b_p2) v(xcore.b_p3) v(xcore.b_p4)
+ v(xcore.b_p5) v(xcore.b_p6) v(xcore.b_p7) v(xcore.b_p8)
+ v(xcore.b_n0) v(xcore.b_n1) v(xcore.b_n2) v(xcore.b_n3) v(xcore.b_n4)
+ v(xcore.b_n5) v(xcore.b_n6) v(xcore.b_n7) v(xcore.b_n8)
+ v(xcore.jp0) v(xcore.jp1) v(xcore.jp2) v(xcore.jp3)
+ v(xcore.jl0) v(xcore.jl1) v(xcore.jl2) v(xcore.jl3)
.endc
.end
