* standby bench: power-down current after a wake, inputs still toggling
*
* The converter wakes at 3.15 ns, stamps one hit after READY and goes to
* sleep at 112 ns, so its latches, counters and ring are left in the
* state that a real run leaves. REFCLK keeps running and HIT pulses every
* 10 ns while asleep. The current is averaged from 160 to 260 ns, after
* every node has settled, never from an operating point.

vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
vgnd VSS 0 0
vref refclk_src 0 pulse(0 {vdd} 1.3n 50p 50p 1.95n 4n)
rref refclk_src refclk 50
cref refclk 0 2f
vstamp hit_mid 0 pwl(0 0 58.6n 0 58.65n {vdd} 60.6n {vdd} 60.65n 0)
vtoggle hit_src hit_mid pulse(0 {vdd} 115.7n 50p 50p 3n 10n)
rhit hit_src hit 50
chit hit 0 2f
ven en_src 0 pwl(0 0 3.1n 0 3.15n {vdd} 112n {vdd} 112.05n 0)
ren en_src en 50
cen en 0 2f

xdut en hit refclk ts_valid
+ ts_offset0 ts_offset1 ts_offset2 ts_offset3 ts_offset4 ts_offset5 ts_offset6
+ ts_offset7 ts_offset8 ts_offset9 ts_offset10 ts_offset11 ts_offset12 ts_offset13
+ cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15
+ ready miss0 miss1 miss2 miss3 miss4 miss5 miss6 miss7 VDDA VDDD VSS birch_tick

.include $ROOT/spice/ring.sp
.include $ROOT/spice/prescaler.sp
.include $ROOT/spice/core.sp
.include $ROOT/spice/birch_tick.sp
* The logic's outputs follow its clock by what the pre-placement timing
* estimate gives for openb after rclk falls (0.34 to 0.42 ns fast, 0.82 to
* 1.02 ns slow); d_cosim would otherwise delay every output by 1 ns.
.param logic_delay = {vddd > 1.25 ? 0.4n : vddd > 1.15 ? 0.6n : 0.9n}
.model conv_ctrl d_cosim simulation="ivlng" delay={logic_delay}
+ sim_args=["$ROOT/build/rtl/conv_ctrl.vvp" "+vcd"]

.save i(vdda) v(ts_valid) v(ready)
+ v(xdut.xcore.xring.p0) v(xdut.xcore.xring.p1) v(xdut.xcore.xring.p2) v(xdut.xcore.xring.p3)
+ v(xdut.xcore.xring.p4) v(xdut.xcore.xring.p5) v(xdut.xcore.xring.p6) v(xdut.xcore.xring.p7)
+ v(xdut.xcore.xring.p8)
+ v(xdut.xcore.xring.n0) v(xdut.xcore.xring.n1) v(xdut.xcore.xring.n2) v(xdut.xcore.xring.n3)
+ v(xdut.xcore.xring.n4) v(xdut.xcore.xring.n5) v(xdut.xcore.xring.n6) v(xdut.xcore.xring.n7)
+ v(xdut.xcore.xring.n8)
+ v(xdut.xcore.b_p0) v(xdut.xcore.b_p1) v(xdut.xcore.b_p2) v(xdut.xcore.b_p3) v(xdut.xcore.b_p4)
+ v(xdut.xcore.b_p5) v(xdut.xcore.b_p6) v(xdut.xcore.b_p7) v(xdut.xcore.b_p8)
+ v(xdut.xcore.b_n0) v(xdut.xcore.b_n1) v(xdut.xcore.b_n2) v(xdut.xcore.b_n3) v(xdut.xcore.b_n4)
+ v(xdut.xcore.b_n5) v(xdut.xcore.b_n6) v(xdut.xcore.b_n7) v(xdut.xcore.b_n8)
+ v(xdut.qa0) v(xdut.qa1) v(xdut.qa2) v(xdut.qa3) v(xdut.qa4) v(xdut.qa5) v(xdut.qa6) v(xdut.qa7)
+ v(xdut.qa8)
+ v(xdut.qb0) v(xdut.qb1) v(xdut.qb2) v(xdut.qb3) v(xdut.qb4) v(xdut.qb5) v(xdut.qb6) v(xdut.qb7)
+ v(xdut.qb8)

* XSPICE devices cut trtol to 1 unless told, which doubles the time
* points; xtrtol keeps the truncation tolerance of the analog benches
.options klu xtrtol=7
.tran 50p 260n
.control
run
meas tran ianalog avg i(vdda) from=160n to=260n
let analog_ua = -ianalog*1e6
print analog_ua
meas tran stamped max v(ts_valid) from=3n to=112n
let t_end = length(time) - 1
foreach rail p n
  foreach stage 0 1 2 3 4 5 6 7 8
    let cell = v(xdut.xcore.xring.$rail$stage)[t_end]
    let buffer = v(xdut.xcore.b_$rail$stage)[t_end]
    echo "ring node $rail$stage: cell $&cell V, buffer $&buffer V"
  end
end

* bank latch outputs, clamped low asleep
let unclamped_q = 0
foreach bank a b
  foreach bit 0 1 2 3 4 5 6 7 8
    let level = v(xdut.q$bank$bit)[t_end]
    if level gt 0.1
      let unclamped_q = unclamped_q + 1
    end
    echo "latch output q$bank$bit: $&level V"
  end
end
print unclamped_q
.endc
.end
