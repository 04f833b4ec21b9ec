* supply bench: each block's supply current while the converter waits for a hit
*
* The core with every block on a supply of its own (build/bench/core_split.sp,
* written by benches/split_supplies.py from spice/core.sp). EN rises at 1 ns;
* bank A is opened once and stays open, as while armed; bank B opens every
* reference cycle 0.6 ns after REFCLK falls, as the logic's openb does at
* 1.2 V; no hit. Currents are averaged over 6 ns to 18 ns (three reference
* periods). The logic's inputs are 5 fF loads here; its own power is
* Liberty's (make logic-power). Each i_BLOCK is in amperes, negative as drawn.

vdda vdda 0 {vdd}
vgnd vss 0 0
vv_enbuf      v_enbuf      0 {vdd}
vv_ring       v_ring       0 {vdd}
vv_tap        v_tap        0 {vdd}
vv_tapload    v_tapload    0 {vdd}
vv_prescaler  v_prescaler  0 {vdd}
vv_rx         v_rx         0 {vdd}
vv_clkbuf     v_clkbuf     0 {vdd}
vv_logicin    v_logicin    0 {vdd}
vv_gdrv       v_gdrv       0 {vdd}
vv_latch_a    v_latch_a    0 {vdd}
vv_jlatch_a   v_jlatch_a   0 {vdd}
vv_latch_b    v_latch_b    0 {vdd}
vv_jlatch_b   v_jlatch_b   0 {vdd}

ven en_src 0 pwl(0 0 1n 0 1.05n {vdd})
ren en_src en 50
cen en 0 2f
vhit hit_src 0 0
rhit hit_src hit 50
chit hit 0 2f
vref refclk_src 0 pulse(0 {vdd} 1.3n 50p 50p 1.95n 4n)
rref refclk_src refclk 50
cref refclk 0 2f
vopa opena 0 pwl(0 0 3n 0 3.05n {vdd} 6n {vdd} 6.05n 0)
vopb openb 0 pulse(0 {vdd} 3.9n 50p 50p 1n 4n)

xcore en hit refclk opena openb
+ rclk lrst_n hitc ga gb div
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 ja0 ja1 ja2 ja3 ja4 ja5 ja6 ja7
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 jb0 jb1 jb2 jb3 jb4 jb5 jb6 jb7
+ vdda vss v_enbuf v_ring v_tap v_tapload v_prescaler v_rx v_clkbuf v_logicin v_gdrv v_latch_a v_jlatch_a v_latch_b v_jlatch_b core

* logic inputs
c_rclk   rclk   0 5f
c_lrst_n lrst_n 0 5f
c_hitc   hitc   0 5f
c_ga     ga     0 5f
c_gb     gb     0 5f
c_div    div    0 5f
c_qa0 qa0 0 5f
c_qa1 qa1 0 5f
c_qa2 qa2 0 5f
c_qa3 qa3 0 5f
c_qa4 qa4 0 5f
c_qa5 qa5 0 5f
c_qa6 qa6 0 5f
c_qa7 qa7 0 5f
c_qa8 qa8 0 5f
c_ja0 ja0 0 5f
c_ja1 ja1 0 5f
c_ja2 ja2 0 5f
c_ja3 ja3 0 5f
c_ja4 ja4 0 5f
c_ja5 ja5 0 5f
c_ja6 ja6 0 5f
c_ja7 ja7 0 5f
c_qb0 qb0 0 5f
c_qb1 qb1 0 5f
c_qb2 qb2 0 5f
c_qb3 qb3 0 5f
c_qb4 qb4 0 5f
c_qb5 qb5 0 5f
c_qb6 qb6 0 5f
c_qb7 qb7 0 5f
c_qb8 qb8 0 5f
c_jb0 jb0 0 5f
c_jb1 jb1 0 5f
c_jb2 jb2 0 5f
c_jb3 jb3 0 5f
c_jb4 jb4 0 5f
c_jb5 jb5 0 5f
c_jb6 jb6 0 5f
c_jb7 jb7 0 5f

.include $ROOT/spice/ring.sp
.include $ROOT/spice/prescaler.sp
.include $ROOT/build/bench/core_split.sp

.save i(vv_enbuf) i(vv_ring) i(vv_tap) i(vv_tapload) i(vv_prescaler) i(vv_rx) i(vv_clkbuf) i(vv_logicin) i(vv_gdrv) i(vv_latch_a) i(vv_jlatch_a) i(vv_latch_b) i(vv_jlatch_b) 
.options klu
.tran 5p 18n
.control
run
meas tran i_enbuf avg i(vv_enbuf) from=6n to=18n
meas tran i_ring avg i(vv_ring) from=6n to=18n
meas tran i_tap avg i(vv_tap) from=6n to=18n
meas tran i_tapload avg i(vv_tapload) from=6n to=18n
meas tran i_prescaler avg i(vv_prescaler) from=6n to=18n
meas tran i_rx avg i(vv_rx) from=6n to=18n
meas tran i_clkbuf avg i(vv_clkbuf) from=6n to=18n
meas tran i_logicin avg i(vv_logicin) from=6n to=18n
meas tran i_gdrv avg i(vv_gdrv) from=6n to=18n
meas tran i_latch_a avg i(vv_latch_a) from=6n to=18n
meas tran i_jlatch_a avg i(vv_jlatch_a) from=6n to=18n
meas tran i_latch_b avg i(vv_latch_b) from=6n to=18n
meas tran i_jlatch_b avg i(vv_jlatch_b) from=6n to=18n
.endc
.end
