* standby bench: power-down current with REFCLK and HIT still toggling
*
* EN stays low. The current is averaged over the last 100 ns of a 200 ns
* transient, after every node has settled, never from an operating point.

vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
vgnd VSS 0 0
vref refclk_src 0 pulse(0 {vdd} 1.3n 50p 50p 1.95n 4n)
rref refclk_src refclk 50
cref refclk 0 2f
vhit hit_src 0 pulse(0 {vdd} 2.7n 50p 50p 3n 10n)
rhit hit_src hit 50
chit hit 0 2f
ven en 0 0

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

.tran 1n 200n
.control
run
meas tran ianalog avg i(vdda) from=100n to=200n
let analog_ua = -ianalog*1e6
print analog_ua
let t_end = length(time) - 1
foreach rail p n
  foreach stage 0 1 2 3 4 5 6 7 8
    let cell = v(xdut.xcore.xring.$rail$stage)[t_end]
    let buffer = v(xdut.xcore.b_$rail$stage)[t_end]
    echo "ring node $rail$stage: cell $&cell V, buffer $&buffer V"
  end
end
.endc
.end
