* ring_core bench: the ring core alone, free-running, no banks or taps
*
* Loads on and reset released together 1 ns in, as the core wakes. The
* LSB is a fifth of the time between the third and the eighth rising
* zero crossing of b_p0 - b_n0, over the 18 states of a period. The
* converter's ring bench holds the same core with its banks, taps and
* prescaler, so it can only be slower.

vdda vdda 0 {vdd}
vgnd vss 0 0
vpd pd 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)
vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)
vrstb rstb 0 pwl(0 0 1n 0 1.02n {vdd})

xr b_p0 b_p1 b_p2 b_p3 b_p4 b_p5 b_p6 b_p7 b_p8
+ b_n0 b_n1 b_n2 b_n3 b_n4 b_n5 b_n6 b_n7 b_n8 pd rst rstb vdda vss ring

.include $ROOT/spice/ring.sp

.save v(b_p0) v(b_n0)
.tran 2p 12n
.control
run
meas tran t3 when v(b_p0)=v(b_n0) rise=3
meas tran t8 when v(b_p0)=v(b_n0) rise=8
let lsb_ps = (t8 - t3) / 5 / 18 * 1e12
print lsb_ps
.endc
.end
