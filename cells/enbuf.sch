v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enbuf.sch : enable buffer, power-down and reset drivers} -100 -150 0 0 0.35 0.35 {}
T {pd and rst fall together: the ring starts from its reset snapshot as its loads turn on
every output is driven in power-down, so no net it feeds floats} -100 -100 0 0 0.22 0.22 {}
T {6u: loads off quickly on sleep} 250 70 0 0 0.2 0.2 {}
T {4u: about 40 load gates and 12 fF of wire;
its fall wakes the ring} 250 215 0 0 0.2 0.2 {}
T {same delay as pd on its lighter load} 250 510 0 0 0.2 0.2 {}
T {4u: reset devices of ring,
buffers and prescaler} 250 655 0 0 0.2 0.2 {}
T {delay: d1 rises slowly, d2 falls slowly} 420 840 0 0 0.2 0.2 {}
T {long L: slow
rise of d1} 490 950 0 0 0.2 0.2 {}
T {long L: slow
fall of d2} 690 1095 0 0 0.2 0.2 {}
T {logic reset: NOR of a and its delayed copy d2, so lrst_n falls with EN at once and rises only after
the receivers have woken (a HIT already high at EN is then no edge to the logic)} 300 1260 0 0 0.2 0.2 {}
T {2u: series pair,
rise untimed} 430 1390 0 0 0.2 0.2 {}
T {0.5u: falls
with EN} 630 1550 0 0 0.2 0.2 {}
T {reset pull-ups; one small stage behind rst} 420 1830 0 0 0.2 0.2 {}
T {a} 270 1240 0 0 0.2 0.2 {}
N 220 1040 260 1040 {}
N 260 1040 400 1040 {}
N 380 1380 380 1410 {}
N 460 1040 600 1040 {}
N 220 30 240 30 {}
N 240 0 240 30 {}
N 220 290 240 290 {}
N 240 290 240 320 {}
N 220 60 220 160 {}
N 220 160 220 260 {}
N 160 30 180 30 {}
N 160 30 160 160 {}
N 160 160 160 290 {}
N 160 290 180 290 {}
N -40 160 60 160 {}
N 60 160 160 160 {}
N 220 160 800 160 {}
N -40 0 220 0 {}
N 220 0 240 0 {}
N 100 320 220 320 {}
N 220 320 240 320 {}
N 220 470 240 470 {}
N 240 440 240 470 {}
N 220 730 240 730 {}
N 240 730 240 760 {}
N 220 500 220 600 {}
N 220 600 220 700 {}
N 160 470 180 470 {}
N 160 470 160 600 {}
N 160 600 160 730 {}
N 160 730 180 730 {}
N 60 600 160 600 {}
N 220 600 800 600 {}
N 100 440 220 440 {}
N 220 440 240 440 {}
N 100 760 220 760 {}
N 220 760 240 760 {}
N 220 910 240 910 {}
N 240 880 240 910 {}
N 220 1170 240 1170 {}
N 240 1170 240 1200 {}
N 220 940 220 1040 {}
N 220 1040 220 1140 {}
N 160 910 180 910 {}
N 160 910 160 1040 {}
N 160 1040 160 1170 {}
N 160 1170 180 1170 {}
N 60 1040 160 1040 {}
N 60 160 60 600 {}
N 60 600 60 1040 {}
N 460 910 480 910 {}
N 480 880 480 910 {}
N 460 1170 480 1170 {}
N 480 1170 480 1200 {}
N 460 940 460 1040 {}
N 460 1040 460 1140 {}
N 400 910 420 910 {}
N 400 910 400 1040 {}
N 400 1040 400 1170 {}
N 400 1170 420 1170 {}
N 660 910 680 910 {}
N 680 880 680 910 {}
N 660 1170 680 1170 {}
N 680 1170 680 1200 {}
N 660 940 660 1040 {}
N 660 1040 660 1140 {}
N 600 910 620 910 {}
N 600 910 600 1040 {}
N 600 1040 600 1170 {}
N 600 1170 620 1170 {}
N 660 1040 720 1040 {}
N 100 880 220 880 {}
N 220 880 240 880 {}
N 240 880 460 880 {}
N 460 880 480 880 {}
N 480 880 660 880 {}
N 660 880 680 880 {}
N 100 1200 220 1200 {}
N 220 1200 240 1200 {}
N 460 1200 480 1200 {}
N 480 1200 660 1200 {}
N 660 1200 680 1200 {}
N 680 1200 780 1200 {}
N 260 1040 260 1350 {}
N 260 1350 260 1610 {}
N 260 1610 260 1920 {}
N 380 1350 400 1350 {}
N 400 1320 400 1350 {}
N 380 1440 400 1440 {}
N 400 1350 400 1440 {}
N 380 1610 400 1610 {}
N 400 1610 400 1640 {}
N 580 1610 600 1610 {}
N 600 1610 600 1640 {}
N 380 1470 380 1520 {}
N 380 1520 380 1580 {}
N 380 1520 580 1520 {}
N 580 1520 580 1580 {}
N 580 1520 800 1520 {}
N 260 1350 340 1350 {}
N 260 1610 340 1610 {}
N 320 1440 340 1440 {}
N 500 1610 540 1610 {}
N 340 1320 380 1320 {}
N 380 1320 400 1320 {}
N 340 1640 380 1640 {}
N 380 1640 400 1640 {}
N 400 1640 580 1640 {}
N 580 1640 600 1640 {}
N 380 1790 400 1790 {}
N 400 1760 400 1790 {}
N 380 2050 400 2050 {}
N 400 2050 400 2080 {}
N 380 1820 380 1920 {}
N 380 1920 380 2020 {}
N 320 1790 340 1790 {}
N 320 1790 320 1920 {}
N 320 1920 320 2050 {}
N 320 2050 340 2050 {}
N 260 1920 320 1920 {}
N 380 1920 800 1920 {}
N 340 1760 380 1760 {}
N 380 1760 400 1760 {}
N -40 2080 380 2080 {}
N 380 2080 400 2080 {}
C {ipin.sym} -40 160 0 0 {name=p15 sig_type=std_logic lab=en}
C {opin.sym} 800 160 0 0 {name=p16 sig_type=std_logic lab=pd}
C {opin.sym} 800 600 0 0 {name=p17 sig_type=std_logic lab=rst}
C {opin.sym} 800 1920 0 0 {name=p18 sig_type=std_logic lab=rstb}
C {opin.sym} 800 1520 0 0 {name=p19 sig_type=std_logic lab=lrst_n}
C {iopin.sym} -40 0 0 1 {name=p1 sig_type=std_logic lab=vdda}
C {iopin.sym} -40 2080 0 1 {name=p14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 320 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 440 0 0 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 100 760 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1040 0 1 {name=l5 sig_type=std_logic lab=d2}
C {lab_pin.sym} 100 880 0 0 {name=l6 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 100 1200 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 1200 0 1 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1440 0 0 {name=l9 sig_type=std_logic lab=d2}
C {lab_pin.sym} 500 1610 0 0 {name=l10 sig_type=std_logic lab=d2}
C {lab_pin.sym} 340 1320 0 0 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 340 1640 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1760 0 0 {name=l13 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 30 0 0 {name=M1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 290 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 470 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 730 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 910 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1170 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1790 0 0 {name=M7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2050 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1350 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1440 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1610 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1610 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 910 0 0 {name=M11 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1170 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 910 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1170 0 0 {name=M14 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
