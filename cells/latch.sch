v {xschem version=3.4.7 file_version=1.2
* ======================================================================
* latch.sch : pseudo-NMOS sampling latch for one ring rail pair
* ======================================================================
}
G {}
K {}
V {}
S {}
E {}
T {latch: pseudo-NMOS sampling latch (technique paper, Section 2.2, Figure 10)} 40 -760 0 0 0.4 0.4 {}
T {front end: pseudo-NMOS DCVSL on the rail pair, always live; ap, an drive only gates, so the ring sees the same load with g high or low} 40 -710 0 0 0.22 0.22 {}
T {g high: the writes (gates on an, ap) set y, yb and q is held low; g falling: the tail opens, the keeper holds, q shows dp} 40 -680 0 0 0.22 0.22 {}
T {power-down: loads off, the front end is held by the dn/dp pull-down and the cross pair, yb clamped low, so y high and q low} 40 -650 0 0 0.22 0.22 {}
C {ipin.sym} 40 -100 0 0 {name=p1 lab=dp}
C {ipin.sym} 40 -20 0 0 {name=p2 lab=dn}
C {ipin.sym} 40 60 0 0 {name=p3 lab=g}
C {opin.sym} 1840 -260 0 0 {name=p4 lab=q}
C {ipin.sym} 40 100 0 0 {name=p5 lab=pd}
C {iopin.sym} 40 -560 0 0 {name=p6 lab=vdda}
C {iopin.sym} 40 -520 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MLp l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 250 -300 2 0 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 220 -350 1 0 {name=l2 sig_type=std_logic lab=vdda}
T {long load: 13 uA on, 18 latches 0.29 mW} 100 -410 0 0 0.16 0.16 {}
C {lab_pin.sym} 160 -300 0 0 {name=l3 sig_type=std_logic lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 -300 0 1 {name=MXp l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 310 -300 0 0 {name=l4 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 340 -350 1 0 {name=l5 sig_type=std_logic lab=vdda}
T {cross pair: full swing, fast rise} 330 -410 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MIp l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 250 -100 2 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -50 3 0 {name=l7 sig_type=std_logic lab=vss}
T {source on vss: load on dp fixed} 250 -64 0 0 0.16 0.16 {}
C {lab_wire.sym} 220 -200 0 0 {name=l8 sig_type=std_logic lab=ap}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -300 0 0 {name=MXn l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 510 -300 2 0 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 480 -350 1 0 {name=l10 sig_type=std_logic lab=vdda}
T {as MXp} 510 -264 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 1 {name=MLn l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 550 -300 0 0 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 580 -350 1 0 {name=l12 sig_type=std_logic lab=vdda}
T {as MLp} 430 -264 0 0 0.16 0.16 {}
C {lab_pin.sym} 640 -300 2 0 {name=l13 sig_type=std_logic lab=pd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 1 {name=MIn l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 550 -100 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -50 3 0 {name=l15 sig_type=std_logic lab=vss}
T {as MIp} 430 -64 0 0 0.16 0.16 {}
C {lab_wire.sym} 580 -160 0 0 {name=l16 sig_type=std_logic lab=an}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -230 0 0 {name=MWp l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 790 -230 2 0 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -90 0 0 {name=MWn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 790 -90 2 0 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MKPp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 950 -300 2 0 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 920 -350 1 0 {name=l22 sig_type=std_logic lab=vdda}
T {minimum: writes win} 950 -264 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -180 0 0 {name=MKNp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 950 -180 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -130 3 0 {name=l24 sig_type=std_logic lab=vss}
T {minimum: fast hold} 950 -144 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -300 0 0 {name=MKPn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1110 -300 2 0 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1080 -350 1 0 {name=l26 sig_type=std_logic lab=vdda}
T {as MKPp} 1110 -264 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -180 0 0 {name=MKNn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1110 -180 2 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 -130 3 0 {name=l28 sig_type=std_logic lab=vss}
T {as MKNp} 1110 -144 0 0 0.16 0.16 {}
C {lab_wire.sym} 960 -240 0 0 {name=l29 sig_type=std_logic lab=y}
C {lab_wire.sym} 1000 -120 0 0 {name=l30 sig_type=std_logic lab=yb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -60 0 0 {name=MCL l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1210 -60 2 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 -10 3 0 {name=l32 sig_type=std_logic lab=vss}
T {pd: yb low, y high, q low} 1210 -24 0 0 0.16 0.16 {}
C {lab_pin.sym} 1120 -60 0 0 {name=l33 sig_type=std_logic lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -420 0 0 {name=MOG l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1390 -420 2 0 {name=l34 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1360 -470 1 0 {name=l35 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1300 -420 0 0 {name=l36 sig_type=std_logic lab=g}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -330 0 0 {name=MOPp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1630 -330 2 0 {name=l44 sig_type=std_logic lab=vdda}
T {q within 0.3 ns at ss} 1630 -294 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -200 0 0 {name=MONp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1630 -200 2 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 -150 3 0 {name=l46 sig_type=std_logic lab=vss}
T {minimum: q pull-down} 1630 -164 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -200 0 0 {name=MOGp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1730 -200 2 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 -150 3 0 {name=l48 sig_type=std_logic lab=vss}
T {q low while open} 1730 -164 0 0 0.16 0.16 {}
C {lab_pin.sym} 1640 -200 0 0 {name=l49 sig_type=std_logic lab=g}
C {sg13g2_pr/cap_cpara.sym} 1780 -200 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1780 -150 3 0 {name=l50 sig_type=std_logic lab=vss}
T {wire to the logic, estimate} 1800 -190 0 0 0.16 0.16 {}
N 220 -300 250 -300 {lab=vdda}
N 220 -330 220 -350 {lab=vdda}
N 180 -300 160 -300 {lab=pd}
N 340 -300 310 -300 {lab=vdda}
N 340 -330 340 -350 {lab=vdda}
N 220 -270 220 -240 {lab=ap}
N 220 -240 340 -240 {lab=ap}
N 340 -240 340 -270 {lab=ap}
N 220 -240 220 -200 {lab=ap}
N 220 -200 220 -130 {lab=ap}
N 220 -100 250 -100 {lab=vss}
N 220 -70 220 -50 {lab=vss}
N 40 -100 180 -100 {lab=dp}
N 480 -300 510 -300 {lab=vdda}
N 480 -330 480 -350 {lab=vdda}
N 580 -300 550 -300 {lab=vdda}
N 580 -330 580 -350 {lab=vdda}
N 620 -300 640 -300 {lab=pd}
N 480 -270 480 -240 {lab=an}
N 480 -240 580 -240 {lab=an}
N 580 -240 580 -270 {lab=an}
N 580 -240 580 -160 {lab=an}
N 580 -160 580 -130 {lab=an}
N 580 -100 550 -100 {lab=vss}
N 580 -70 580 -50 {lab=vss}
N 40 -20 640 -20 {lab=dn}
N 640 -20 640 -100 {lab=dn}
N 640 -100 620 -100 {lab=dn}
N 380 -300 480 -240 {lab=an}
N 440 -300 340 -240 {lab=ap}
N 760 -230 790 -230 {lab=vss}
N 760 -90 790 -90 {lab=vss}
N 920 -300 950 -300 {lab=vdda}
N 920 -330 920 -350 {lab=vdda}
N 920 -180 950 -180 {lab=vss}
N 920 -150 920 -130 {lab=vss}
N 1080 -300 1110 -300 {lab=vdda}
N 1080 -330 1080 -350 {lab=vdda}
N 1080 -180 1110 -180 {lab=vss}
N 1080 -150 1080 -130 {lab=vss}
N 760 -260 800 -260 {lab=y}
N 800 -260 800 -240 {lab=y}
N 800 -240 920 -240 {lab=y}
N 920 -270 920 -240 {lab=y}
N 920 -240 920 -210 {lab=y}
N 920 -240 960 -240 {lab=y}
N 960 -240 1000 -240 {lab=y}
N 1000 -300 1000 -240 {lab=y}
N 1000 -240 1000 -180 {lab=y}
N 1000 -300 1040 -300 {lab=y}
N 1000 -180 1040 -180 {lab=y}
N 1080 -270 1080 -240 {lab=yb}
N 1080 -240 1080 -210 {lab=yb}
N 1080 -240 1120 -240 {lab=yb}
N 1120 -240 1120 -120 {lab=yb}
N 760 -120 860 -120 {lab=yb}
N 860 -120 1000 -120 {lab=yb}
N 1000 -120 1120 -120 {lab=yb}
N 1120 -120 1180 -120 {lab=yb}
N 1180 -120 1180 -90 {lab=yb}
N 860 -120 860 -180 {lab=yb}
N 860 -180 860 -300 {lab=yb}
N 860 -300 880 -300 {lab=yb}
N 860 -180 880 -180 {lab=yb}
N 1180 -60 1210 -60 {lab=vss}
N 1180 -30 1180 -10 {lab=vss}
N 1140 -60 1120 -60 {lab=pd}
N 1360 -420 1390 -420 {lab=vdda}
N 1360 -450 1360 -470 {lab=vdda}
N 1320 -420 1300 -420 {lab=g}
N 1360 -390 1360 -375 {lab=o1}
N 1360 -375 1600 -375 {lab=o1}
N 1600 -375 1600 -360 {lab=o1}
N 1600 -330 1630 -330 {lab=vdda}
N 1600 -200 1630 -200 {lab=vss}
N 1600 -170 1600 -150 {lab=vss}
N 1700 -200 1730 -200 {lab=vss}
N 1700 -170 1700 -150 {lab=vss}
N 1660 -200 1640 -200 {lab=g}
N 1000 -300 1000 -480 {lab=y}
N 1000 -480 1540 -480 {lab=y}
N 1540 -480 1540 -330 {lab=y}
N 1540 -330 1540 -200 {lab=y}
N 1540 -200 1560 -200 {lab=y}
N 1540 -330 1560 -330 {lab=y}
N 1600 -300 1600 -260 {lab=q}
N 1600 -260 1600 -230 {lab=q}
N 1600 -260 1700 -260 {lab=q}
N 1700 -260 1700 -230 {lab=q}
N 1700 -260 1780 -260 {lab=q}
N 1780 -260 1840 -260 {lab=q}
N 1780 -260 1780 -230 {lab=q}
N 1780 -170 1780 -150 {lab=vss}
T {wider: y also carries the output gates} 790 -194 0 0 0.16 0.16 {}
T {gate on ap only: load fixed} 790 -54 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 0 0 0 {name=MT l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 810 0 2 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 50 3 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 0 0 0 {name=l53 sig_type=std_logic lab=g}
C {lab_wire.sym} 780 -150 0 0 {name=l54 sig_type=std_logic lab=t}
T {tail: writes only while g high} 810 36 0 0 0.16 0.16 {}
T {wide: in series with MOPp} 1390 -384 0 0 0.16 0.16 {}
N 220 -200 680 -200 {lab=ap}
N 680 -200 680 -90 {lab=ap}
N 680 -90 720 -90 {lab=ap}
N 580 -160 640 -160 {lab=an}
N 640 -160 640 -230 {lab=an}
N 640 -230 720 -230 {lab=an}
N 760 -200 780 -200 {lab=t}
N 780 -200 780 -60 {lab=t}
N 760 -60 780 -60 {lab=t}
N 780 -60 780 -30 {lab=t}
N 780 0 810 0 {lab=vss}
N 780 30 780 50 {lab=vss}
N 740 0 720 0 {lab=g}
T {t is never left floating in power-down: ap and an are complementary there, so MWn ties t to yb (low) or MWp ties it to y (high); a clamp of t to vss would fight MCL through MWp} 1070 40 0 0 0.2 0.2 {}
