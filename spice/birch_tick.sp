* =====================================================================
* birch_tick.sp : IP top, analog core and conversion logic
* =====================================================================
*
* The conversion logic runs in Icarus through d_cosim. Every core net it
* reads passes a threshold bridge at half of VDDD, and every logic output
* leaves through a bridge with 20 ps edges; logic outputs that enter the
* core do so through the core's own transistor buffers.

.subckt birch_tick EN HIT REFCLK TS_VALID
+ TS_OFFSET0 TS_OFFSET1 TS_OFFSET2 TS_OFFSET3 TS_OFFSET4 TS_OFFSET5 TS_OFFSET6
+ TS_OFFSET7 TS_OFFSET8 TS_OFFSET9 TS_OFFSET10 TS_OFFSET11 TS_OFFSET12 TS_OFFSET13
+ CAL0 CAL1 CAL2 CAL3 CAL4 CAL5 CAL6 CAL7 CAL8 CAL9 CAL10 CAL11 CAL12 CAL13 CAL14 CAL15
+ READY MISS0 MISS1 MISS2 MISS3 MISS4 MISS5 MISS6 MISS7 VDDA VDDD VSS

xcore EN HIT REFCLK opena openb
+ rclk lrst_n hitc ga gb div
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 ja0 ja1 ja2 ja3 ja4 ja5 ja6 ja7
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 jb0 jb1 jb2 jb3 jb4 jb5 jb6 jb7
+ VDDA VSS core

* ---------------------------------------------------------------------
* logic inputs: about 40 um of route and one cell input, 10 fF each
* ---------------------------------------------------------------------
xwrclk    rclk    VSS cparasitic C=10f
xwlrst_n  lrst_n  VSS cparasitic C=10f
xwhitc    hitc    VSS cparasitic C=10f
xwga      ga      VSS cparasitic C=10f
xwgb      gb      VSS cparasitic C=10f
xwdiv     div     VSS cparasitic C=10f
xwqa0     qa0     VSS cparasitic C=10f
xwqa1     qa1     VSS cparasitic C=10f
xwqa2     qa2     VSS cparasitic C=10f
xwqa3     qa3     VSS cparasitic C=10f
xwqa4     qa4     VSS cparasitic C=10f
xwqa5     qa5     VSS cparasitic C=10f
xwqa6     qa6     VSS cparasitic C=10f
xwqa7     qa7     VSS cparasitic C=10f
xwqa8     qa8     VSS cparasitic C=10f
xwja0     ja0     VSS cparasitic C=10f
xwja1     ja1     VSS cparasitic C=10f
xwja2     ja2     VSS cparasitic C=10f
xwja3     ja3     VSS cparasitic C=10f
xwja4     ja4     VSS cparasitic C=10f
xwja5     ja5     VSS cparasitic C=10f
xwja6     ja6     VSS cparasitic C=10f
xwja7     ja7     VSS cparasitic C=10f
xwqb0     qb0     VSS cparasitic C=10f
xwqb1     qb1     VSS cparasitic C=10f
xwqb2     qb2     VSS cparasitic C=10f
xwqb3     qb3     VSS cparasitic C=10f
xwqb4     qb4     VSS cparasitic C=10f
xwqb5     qb5     VSS cparasitic C=10f
xwqb6     qb6     VSS cparasitic C=10f
xwqb7     qb7     VSS cparasitic C=10f
xwqb8     qb8     VSS cparasitic C=10f
xwjb0     jb0     VSS cparasitic C=10f
xwjb1     jb1     VSS cparasitic C=10f
xwjb2     jb2     VSS cparasitic C=10f
xwjb3     jb3     VSS cparasitic C=10f
xwjb4     jb4     VSS cparasitic C=10f
xwjb5     jb5     VSS cparasitic C=10f
xwjb6     jb6     VSS cparasitic C=10f
xwjb7     jb7     VSS cparasitic C=10f

* ---------------------------------------------------------------------
* core to logic
* ---------------------------------------------------------------------
abin [rclk lrst_n hitc ga gb div
+ qa8 qa7 qa6 qa5 qa4 qa3 qa2 qa1 qa0 ja7 ja6 ja5 ja4 ja3 ja2 ja1 ja0
+ qb8 qb7 qb6 qb5 qb4 qb3 qb2 qb1 qb0 jb7 jb6 jb5 jb4 jb3 jb2 jb1 jb0]
+ [d_rclk d_lrst_n d_hitc d_ga d_gb d_div
+ d_qa8 d_qa7 d_qa6 d_qa5 d_qa4 d_qa3 d_qa2 d_qa1 d_qa0
+ d_ja7 d_ja6 d_ja5 d_ja4 d_ja3 d_ja2 d_ja1 d_ja0
+ d_qb8 d_qb7 d_qb6 d_qb5 d_qb4 d_qb3 d_qb2 d_qb1 d_qb0
+ d_jb7 d_jb6 d_jb5 d_jb4 d_jb3 d_jb2 d_jb1 d_jb0] logic_in

* ---------------------------------------------------------------------
* conversion logic
* ---------------------------------------------------------------------
alogic [d_rclk d_lrst_n d_hitc d_ga d_gb d_div
+ d_qa8 d_qa7 d_qa6 d_qa5 d_qa4 d_qa3 d_qa2 d_qa1 d_qa0
+ d_ja7 d_ja6 d_ja5 d_ja4 d_ja3 d_ja2 d_ja1 d_ja0
+ d_qb8 d_qb7 d_qb6 d_qb5 d_qb4 d_qb3 d_qb2 d_qb1 d_qb0
+ d_jb7 d_jb6 d_jb5 d_jb4 d_jb3 d_jb2 d_jb1 d_jb0]
+ [d_opena d_openb d_ts_valid
+ d_ts13 d_ts12 d_ts11 d_ts10 d_ts9 d_ts8 d_ts7 d_ts6 d_ts5 d_ts4 d_ts3 d_ts2 d_ts1 d_ts0
+ d_cal15 d_cal14 d_cal13 d_cal12 d_cal11 d_cal10 d_cal9 d_cal8
+ d_cal7 d_cal6 d_cal5 d_cal4 d_cal3 d_cal2 d_cal1 d_cal0
+ d_ready d_miss7 d_miss6 d_miss5 d_miss4 d_miss3 d_miss2 d_miss1 d_miss0] conv_ctrl

* ---------------------------------------------------------------------
* logic to core and pins
* ---------------------------------------------------------------------
about [d_opena d_openb d_ts_valid
+ d_ts13 d_ts12 d_ts11 d_ts10 d_ts9 d_ts8 d_ts7 d_ts6 d_ts5 d_ts4 d_ts3 d_ts2 d_ts1 d_ts0
+ d_cal15 d_cal14 d_cal13 d_cal12 d_cal11 d_cal10 d_cal9 d_cal8
+ d_cal7 d_cal6 d_cal5 d_cal4 d_cal3 d_cal2 d_cal1 d_cal0
+ d_ready d_miss7 d_miss6 d_miss5 d_miss4 d_miss3 d_miss2 d_miss1 d_miss0]
+ [opena openb TS_VALID
+ TS_OFFSET13 TS_OFFSET12 TS_OFFSET11 TS_OFFSET10 TS_OFFSET9 TS_OFFSET8 TS_OFFSET7
+ TS_OFFSET6 TS_OFFSET5 TS_OFFSET4 TS_OFFSET3 TS_OFFSET2 TS_OFFSET1 TS_OFFSET0
+ CAL15 CAL14 CAL13 CAL12 CAL11 CAL10 CAL9 CAL8 CAL7 CAL6 CAL5 CAL4 CAL3 CAL2 CAL1 CAL0
+ READY MISS7 MISS6 MISS5 MISS4 MISS3 MISS2 MISS1 MISS0] logic_out

.model logic_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1p fall_delay=1p
.model logic_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=20p t_fall=20p
.ends birch_tick
