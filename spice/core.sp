* =====================================================================
* core.sp : analog core, ring, banks, prescaler and receivers
* =====================================================================
*
* Hit and reference take matched paths: the same receiver, the same
* gate driver into the same bank load, and the same clock buffer on the
* receiver output (hitc mirrors rclk), so their latencies cancel.
*
* Wire loads: pd, rst and rstb cross the core (about 60, 50 and 40 um);
* ga and gb each run past a bank of 17 latches (40 um). The Johnson
* bits carry their wire loads in the prescaler.

.subckt core en hit refclk opena openb
+ rclk lrst_n hitc ga gb div
+ qa0 qa1 qa2 qa3 qa4 qa5 qa6 qa7 qa8 ja0 ja1 ja2 ja3 ja4 ja5 ja6 ja7
+ qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 jb0 jb1 jb2 jb3 jb4 jb5 jb6 jb7
+ vdda vss

* ---------------------------------------------------------------------
* enable and reset
* ---------------------------------------------------------------------
xen     en pd rst rstb lrst_n vdda vss enbuf

* ---------------------------------------------------------------------
* ring
* ---------------------------------------------------------------------
xring   b_p0 b_p1 b_p2 b_p3 b_p4 b_p5 b_p6 b_p7 b_p8
+       b_n0 b_n1 b_n2 b_n3 b_n4 b_n5 b_n6 b_n7 b_n8 pd rst rstb vdda vss ring

* ---------------------------------------------------------------------
* taps: real on buffer 0 (c on b_n0 falling, c+9 on b_p0 falling); every
* other buffer carries a tap load that its rails see as the two taps
* ---------------------------------------------------------------------
xtc0    b_p0 b_n0 clkc  pd vdda vss tap
xth0    b_n0 b_p0 clkh  pd vdda vss tap
xtl1    b_p1 b_n1 pd vdda vss tapload
xtl2    b_p2 b_n2 pd vdda vss tapload
xtl3    b_p3 b_n3 pd vdda vss tapload
xtl4    b_p4 b_n4 pd vdda vss tapload
xtl5    b_p5 b_n5 pd vdda vss tapload
xtl6    b_p6 b_n6 pd vdda vss tapload
xtl7    b_p7 b_n7 pd vdda vss tapload
xtl8    b_p8 b_n8 pd vdda vss tapload

* ---------------------------------------------------------------------
* prescaler
* ---------------------------------------------------------------------
xpre    clkc clkh rst jp0 jp1 jp2 jp3 jl0 jl1 jl2 jl3 div vdda vss prescaler

* ---------------------------------------------------------------------
* receivers, clock buffers and gate drivers
* ---------------------------------------------------------------------
xrxh    hit    en hitr vdda vss rx
xrxr    refclk en refr vdda vss rx
xcbh    hitr hitc vdda vss clkbuf
xcbr    refr rclk vdda vss clkbuf
xlia    opena ctla vdda vss logicin
xlib    openb ctlb vdda vss logicin
xgda    hitr ctla ga pd vdda vss gdrv
xgdb    refr ctlb gb pd vdda vss gdrv

* ---------------------------------------------------------------------
* wire loads, estimated from the floorplan at 0.2 fF/um
* ---------------------------------------------------------------------
xwpd    pd    vss cparasitic C=12f
xwrst   rst   vss cparasitic C=10f
xwrstb  rstb  vss cparasitic C=8f
xwga    ga    vss cparasitic C=8f
xwgb    gb    vss cparasitic C=8f

* ---------------------------------------------------------------------
* bank A
* ---------------------------------------------------------------------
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

* ---------------------------------------------------------------------
* bank B
* ---------------------------------------------------------------------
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

.ends core
