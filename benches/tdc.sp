* tdc bench: whole converter stamping hits in two wakes
*
* Edges of REFCLK cross half supply at 1.325 + 4m ns. The eight stamped
* hits sit at 1.1, 0.012, 2.05, 3.98, 0.55, 1.6, 2.7 and 3.35 ns after
* an edge, across two reference periods, two of them within one LSB of
* an edge. Misses: a 1 ns HIT pulse before READY in each wake and one in
* the dead time of the first. HIT is already high when EN rises for the
* second wake and must give nothing.

vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
vgnd VSS 0 0

* ---------------------------------------------------------------------
* pins through 50 ohm, 50 ps edges
* ---------------------------------------------------------------------
vref refclk_src 0 pulse(0 {vdd} 1.3n 50p 50p 1.95n 4n)
rref refclk_src refclk 50
cref refclk 0 2f
ven en_src 0 pwl(0 0 3.1n 0 3.15n {vdd} 296.0n {vdd} 296.05n 0 329.7n 0 329.75n {vdd})
ren en_src en 50
cen en 0 2f
vhit hit_src 0 pwl(0 0
+ 6.0n 0 6.05n {vdd} 7.0n {vdd} 7.05n 0
+ 42.4n 0 42.45n {vdd} 44.4n {vdd} 44.45n 0
+ 97.312n 0 97.362n {vdd} 99.4n {vdd} 99.45n 0
+ 112.0n 0 112.05n {vdd} 113.0n {vdd} 113.05n 0
+ 155.35n 0 155.4n {vdd} 157.4n {vdd} 157.45n 0
+ 213.28n 0 213.33n {vdd} 215.3n {vdd} 215.35n 0
+ 327.0n 0 327.05n {vdd} 332.0n {vdd} 332.05n 0
+ 335.0n 0 335.05n {vdd} 336.0n {vdd} 336.05n 0
+ 365.85n 0 365.9n {vdd} 367.9n {vdd} 367.95n 0
+ 422.9n 0 422.95n {vdd} 424.9n {vdd} 424.95n 0
+ 480.0n 0 480.05n {vdd} 482.0n {vdd} 482.05n 0
+ 536.65n 0 536.7n {vdd} 538.7n {vdd} 538.75n 0)
rhit hit_src hit 50
chit hit 0 2f

xdut en hit refclk ts_valid
+ ts_offset0 ts_offset1 ts_offset2 ts_offset3 ts_offset4 ts_offset5 ts_offset6
+ ts_offset7 ts_offset8 ts_offset9 ts_offset10 ts_offset11 ts_offset12 ts_offset13
+ cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15
+ ready miss0 miss1 miss2 miss3 miss4 miss5 miss6 miss7 VDDA VDDD VSS birch_tick

.include $ROOT/spice/ring.sp
.include $ROOT/spice/prescaler.sp
.include $ROOT/spice/core.sp
.include $ROOT/spice/birch_tick.sp
.model conv_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/conv_ctrl.vvp" "+vcd"]

.tran 50p 620n
.control
run
meas tran ianalog avg i(vdda) from=20n to=290n
let analog_mw = -ianalog*v(vdda)[0]*1e3
print analog_mw
set wr_singlescale
set wr_vecnames
wrdata tdc_wave.txt v(en) v(hit) v(refclk) v(ts_valid) v(ready)
+ v(ts_offset0) v(ts_offset1) v(ts_offset2) v(ts_offset3) v(ts_offset4) v(ts_offset5) v(ts_offset6)
+ v(ts_offset7) v(ts_offset8) v(ts_offset9) v(ts_offset10) v(ts_offset11) v(ts_offset12) v(ts_offset13)
+ v(cal0) v(cal1) v(cal2) v(cal3) v(cal4) v(cal5) v(cal6) v(cal7)
+ v(cal8) v(cal9) v(cal10) v(cal11) v(cal12) v(cal13) v(cal14) v(cal15)
+ v(miss0) v(miss1) v(miss2) v(miss3) v(miss4) v(miss5) v(miss6) v(miss7)
+ v(xdut.ga) v(xdut.gb)
+ v(xdut.xcore.b_p0) v(xdut.xcore.b_p1) v(xdut.xcore.b_p2) v(xdut.xcore.b_p3) v(xdut.xcore.b_p4)
+ v(xdut.xcore.b_p5) v(xdut.xcore.b_p6) v(xdut.xcore.b_p7) v(xdut.xcore.b_p8)
+ v(xdut.xcore.b_n0) v(xdut.xcore.b_n1) v(xdut.xcore.b_n2) v(xdut.xcore.b_n3) v(xdut.xcore.b_n4)
+ v(xdut.xcore.b_n5) v(xdut.xcore.b_n6) v(xdut.xcore.b_n7) v(xdut.xcore.b_n8)
.endc
.end
