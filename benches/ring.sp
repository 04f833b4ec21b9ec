* ring bench: ring with its loads, woken after 10 us asleep
vdd vdda 0 {vdd}
vgnd vss 0 0
ven en_pin 0 pwl(0 0 10u 0 10.00005u {vdd})
ren en_pin en 50
xring b_p0 b_p1 b_p2 b_p3 b_p4 b_p5 b_p6 b_p7 b_p8 b_n0 b_n1 b_n2 b_n3 b_n4 b_n5 b_n6 b_n7 b_n8 pd rst rstb vdda vss ring
.include $ROOT/spice/ring.sp
epd pd 0 vol='vdd - v(en)'
vrst rst 0 pwl(0 {vdd} 10.0004u {vdd} 10.00045u 0)
vrstb rstb 0 pwl(0 0 10.0004u 0 10.00045u {vdd})
.tran 2n 10.03u
.control
run
set wr_singlescale
set wr_vecnames
wrdata ring_wave.txt v(en) v(b_p0) v(b_p1) v(b_p2) v(b_p3) v(b_p4) v(b_p5) v(b_p6) v(b_p7) v(b_p8) v(b_n0) v(b_n1) v(b_n2) v(b_n3) v(b_n4) v(b_n5) v(b_n6) v(b_n7) v(b_n8)
.endc
.end
