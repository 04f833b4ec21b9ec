* tdc bench: whole converter stamping four hits in one wake
*
* Two runs at each corner, chosen by wake. wake = 1 is the first wake
* after power-up. wake = 2 first wakes for 21 ns (a 1 ns HIT pulse in
* it, which reaches MISS about three cycles after the logic is released),
* sleeps for 10.2 ns, which is no whole number of frames, and wakes
* again at another REFCLK phase with HIT already high, which must give
* nothing. Each run then misses a 1 ns HIT pulse before READY and one in
* the dead time after its first stamp, and stamps four hits six
* reference periods apart. REFCLK edges cross half supply at
* 1.325 + 4m ns; the eight stamped hits of the two runs sit 0.012, 1.1,
* 2.05 and 3.98 ns (wake 1) and 0.55, 1.6, 2.7 and 3.35 ns (wake 2)
* after an edge, across two reference periods, two of them within one
* LSB of an edge. The intent wave marks each hit that must be stamped.

.param t_en    = {wake == 1 ? 33.15n : 34.3n}
.param t_pre   = {t_en + 20n}
.param t_hit1  = {wake == 1 ? 85.337n  : 85.875n}
.param t_dead  = {t_hit1 + 9n}
.param t_hit2  = {wake == 1 ? 110.425n : 110.925n}
.param t_hit3  = {wake == 1 ? 135.375n : 136.025n}
.param t_hit4  = {wake == 1 ? 161.305n : 160.675n}
.param t_first = {wake == 1 ? 1n : 3.1n}
.param t_sleep = {wake == 1 ? 2n : 24.1n}
.param t_early = {wake == 1 ? 1.5n : 8n}
.param t_high  = {wake == 1 ? 26n : 30n}
.param t_low   = {wake == 1 ? 27n : 37n}
.param edge    = 50p

vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
vgnd VSS 0 0

* ---------------------------------------------------------------------
* pins through 50 ohm, 50 ps edges
* ---------------------------------------------------------------------
vref refclk_src 0 pulse(0 {vdd} 1.3n {edge} {edge} 1.95n 4n)
rref refclk_src refclk 50
cref refclk 0 2f

* wake 1 keeps EN low until t_en; wake 2 wakes from t_first to t_sleep first
ven en_src 0 pwl(0 0
+ {t_first} 0 {t_first+edge} {wake == 1 ? 0 : vdd}
+ {t_sleep} {wake == 1 ? 0 : vdd} {t_sleep+edge} 0
+ {t_en} 0 {t_en+edge} {vdd})
ren en_src en 50
cen en 0 2f

* wake 2: a miss pulse in the first wake, HIT high across the second EN edge
vhit hit_src 0 pwl(0 0
+ {t_early} 0 {t_early+edge} {wake == 1 ? 0 : vdd} {t_early+1n} {wake == 1 ? 0 : vdd} {t_early+1n+edge} 0
+ {t_high} 0 {t_high+edge} {wake == 1 ? 0 : vdd} {t_low} {wake == 1 ? 0 : vdd} {t_low+edge} 0
+ {t_pre} 0 {t_pre+edge} {vdd} {t_pre+1n} {vdd} {t_pre+1n+edge} 0
+ {t_hit1} 0 {t_hit1+edge} {vdd} {t_hit1+2n} {vdd} {t_hit1+2n+edge} 0
+ {t_dead} 0 {t_dead+edge} {vdd} {t_dead+1n} {vdd} {t_dead+1n+edge} 0
+ {t_hit2} 0 {t_hit2+edge} {vdd} {t_hit2+2n} {vdd} {t_hit2+2n+edge} 0
+ {t_hit3} 0 {t_hit3+edge} {vdd} {t_hit3+2n} {vdd} {t_hit3+2n+edge} 0
+ {t_hit4} 0 {t_hit4+edge} {vdd} {t_hit4+2n} {vdd} {t_hit4+2n+edge} 0)
rhit hit_src hit 50
chit hit 0 2f

* marks the hits that must be stamped, edge for edge with their HIT pulses
vintent intent 0 pwl(0 0
+ {t_hit1} 0 {t_hit1+edge} {vdd} {t_hit1+1n} {vdd} {t_hit1+1n+edge} 0
+ {t_hit2} 0 {t_hit2+edge} {vdd} {t_hit2+1n} {vdd} {t_hit2+1n+edge} 0
+ {t_hit3} 0 {t_hit3+edge} {vdd} {t_hit3+1n} {vdd} {t_hit3+1n+edge} 0
+ {t_hit4} 0 {t_hit4+edge} {vdd} {t_hit4+1n} {vdd} {t_hit4+1n+edge} 0)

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

* ---------------------------------------------------------------------
* only the vectors written
* ---------------------------------------------------------------------
.save i(vdda) v(vdda) v(en) v(hit) v(refclk) v(intent) v(ts_valid) v(ready)
+ v(ts_offset0) v(ts_offset1) v(ts_offset2) v(ts_offset3) v(ts_offset4) v(ts_offset5) v(ts_offset6)
+ v(ts_offset7) v(ts_offset8) v(ts_offset9) v(ts_offset10) v(ts_offset11) v(ts_offset12) v(ts_offset13)
+ v(cal0) v(cal1) v(cal2) v(cal3) v(cal4) v(cal5) v(cal6) v(cal7)
+ v(cal8) v(cal9) v(cal10) v(cal11) v(cal12) v(cal13) v(cal14) v(cal15)
+ v(miss0) v(miss1) v(miss2) v(miss3) v(miss4) v(miss5) v(miss6) v(miss7)
+ v(xdut.ga) v(xdut.gb) v(xdut.rclk)
+ v(xdut.qa0) v(xdut.qa1) v(xdut.qa2) v(xdut.qa3) v(xdut.qa4) v(xdut.qa5) v(xdut.qa6) v(xdut.qa7) v(xdut.qa8)
+ v(xdut.qb0) v(xdut.qb1) v(xdut.qb2) v(xdut.qb3) v(xdut.qb4) v(xdut.qb5) v(xdut.qb6) v(xdut.qb7) v(xdut.qb8)
+ v(xdut.xcore.b_p0) v(xdut.xcore.b_p1) v(xdut.xcore.b_p2) v(xdut.xcore.b_p3) v(xdut.xcore.b_p4)
+ v(xdut.xcore.b_p5) v(xdut.xcore.b_p6) v(xdut.xcore.b_p7) v(xdut.xcore.b_p8)
+ v(xdut.xcore.b_n0) v(xdut.xcore.b_n1) v(xdut.xcore.b_n2) v(xdut.xcore.b_n3) v(xdut.xcore.b_n4)
+ v(xdut.xcore.b_n5) v(xdut.xcore.b_n6) v(xdut.xcore.b_n7) v(xdut.xcore.b_n8)

* XSPICE devices cut trtol to 1 unless told, which doubles the time
* points; xtrtol keeps the truncation tolerance of the analog benches
.options klu xtrtol=7
.tran 50p 216n
.control
run
meas tran ianalog avg i(vdda) from=60n to=216n
let analog_mw = -ianalog*v(vdda)[0]*1e3
print analog_mw
set wr_singlescale
set wr_vecnames
wrdata tdc_wave.txt v(en) v(hit) v(refclk) v(intent) v(ts_valid) v(ready)
+ v(ts_offset0) v(ts_offset1) v(ts_offset2) v(ts_offset3) v(ts_offset4) v(ts_offset5) v(ts_offset6)
+ v(ts_offset7) v(ts_offset8) v(ts_offset9) v(ts_offset10) v(ts_offset11) v(ts_offset12) v(ts_offset13)
+ v(cal0) v(cal1) v(cal2) v(cal3) v(cal4) v(cal5) v(cal6) v(cal7)
+ v(cal8) v(cal9) v(cal10) v(cal11) v(cal12) v(cal13) v(cal14) v(cal15)
+ v(miss0) v(miss1) v(miss2) v(miss3) v(miss4) v(miss5) v(miss6) v(miss7)
+ v(xdut.ga) v(xdut.gb) v(xdut.rclk)
+ v(xdut.qa0) v(xdut.qa1) v(xdut.qa2) v(xdut.qa3) v(xdut.qa4) v(xdut.qa5) v(xdut.qa6) v(xdut.qa7) v(xdut.qa8)
+ v(xdut.qb0) v(xdut.qb1) v(xdut.qb2) v(xdut.qb3) v(xdut.qb4) v(xdut.qb5) v(xdut.qb6) v(xdut.qb7) v(xdut.qb8)
+ v(xdut.xcore.b_p0) v(xdut.xcore.b_p1) v(xdut.xcore.b_p2) v(xdut.xcore.b_p3) v(xdut.xcore.b_p4)
+ v(xdut.xcore.b_p5) v(xdut.xcore.b_p6) v(xdut.xcore.b_p7) v(xdut.xcore.b_p8)
+ v(xdut.xcore.b_n0) v(xdut.xcore.b_n1) v(xdut.xcore.b_n2) v(xdut.xcore.b_n3) v(xdut.xcore.b_n4)
+ v(xdut.xcore.b_n5) v(xdut.xcore.b_n6) v(xdut.xcore.b_n7) v(xdut.xcore.b_n8)
.endc
.end
