v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enbuf.sch : enable buffer, power-down and reset drivers} 60 -420 0 0 0.5 0.5 {}
T {pd and rst fall together: the ring starts from its reset snapshot as its loads turn on} 60 -340 0 0 0.25 0.25 {}
T {every output is driven in power-down, so no net it feeds floats} 60 -310 0 0 0.25 0.25 {}
C {ipin.sym} 100 0 0 0 {name=p1 lab=en}
C {opin.sym} 1000 0 0 0 {name=p2 lab=pd}
C {opin.sym} 1000 400 0 0 {name=p3 lab=rst}
C {opin.sym} 1000 800 0 0 {name=p4 lab=rstb}
C {opin.sym} 1000 1200 0 0 {name=p5 lab=lrst_n}
C {iopin.sym} 100 -240 0 0 {name=p6 lab=vdda}
C {iopin.sym} 100 -200 0 0 {name=p7 lab=vss}
N 100 0 200 0 {lab=en}
N 200 0 280 0 {lab=en}
N 200 0 200 400 {lab=en}
N 200 400 280 400 {lab=en}
N 200 400 200 800 {lab=en}
N 200 800 280 800 {lab=en}
N 320 0 1000 0 {lab=pd}
N 320 400 1000 400 {lab=rst}
N 320 800 600 800 {lab=a}
N 600 800 680 800 {lab=a}
N 600 800 600 1200 {lab=a}
N 600 1200 680 1200 {lab=a}
N 720 800 1000 800 {lab=rstb}
N 720 1200 1000 1200 {lab=lrst_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -70 0 0 {name=M1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 70 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 -40 320 0 {lab=pd}
N 320 0 320 40 {lab=pd}
N 280 -70 280 0 {lab=en}
N 280 0 280 70 {lab=en}
N 320 -100 320 -130 {lab=vdda}
N 320 100 320 130 {lab=vss}
N 320 -70 350 -70 {lab=vdda}
N 320 70 350 70 {lab=vss}
C {lab_pin.sym} 320 -130 1 0 {name=lM1s lab=vdda}
C {lab_pin.sym} 320 130 3 0 {name=lM2s lab=vss}
C {lab_pin.sym} 350 -70 2 0 {name=lM1b lab=vdda}
C {lab_pin.sym} 350 70 2 0 {name=lM2b lab=vss}
T {6u: loads off quickly on sleep} 360 -110 0 0 0.2 0.2 {}
T {4u: about 40 load gates and 12 fF of wire; its fall wakes the ring} 360 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 330 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 470 0 0 {name=M4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 360 320 400 {lab=rst}
N 320 400 320 440 {lab=rst}
N 280 330 280 400 {lab=en}
N 280 400 280 470 {lab=en}
N 320 300 320 270 {lab=vdda}
N 320 500 320 530 {lab=vss}
N 320 330 350 330 {lab=vdda}
N 320 470 350 470 {lab=vss}
C {lab_pin.sym} 320 270 1 0 {name=lM3s lab=vdda}
C {lab_pin.sym} 320 530 3 0 {name=lM4s lab=vss}
C {lab_pin.sym} 350 330 2 0 {name=lM3b lab=vdda}
C {lab_pin.sym} 350 470 2 0 {name=lM4b lab=vss}
T {same delay as pd on its lighter load} 360 290 0 0 0.2 0.2 {}
T {4u: reset devices of ring, buffers and prescaler} 360 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 730 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 870 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 760 320 800 {lab=a}
N 320 800 320 840 {lab=a}
N 280 730 280 800 {lab=en}
N 280 800 280 870 {lab=en}
N 320 700 320 670 {lab=vdda}
N 320 900 320 930 {lab=vss}
N 320 730 350 730 {lab=vdda}
N 320 870 350 870 {lab=vss}
C {lab_pin.sym} 320 670 1 0 {name=lM5s lab=vdda}
C {lab_pin.sym} 320 930 3 0 {name=lM6s lab=vss}
C {lab_pin.sym} 350 730 2 0 {name=lM5b lab=vdda}
C {lab_pin.sym} 350 870 2 0 {name=lM6b lab=vss}
T {} 360 690 0 0 0.2 0.2 {}
T {} 360 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 730 0 0 {name=M7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 870 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 760 720 800 {lab=rstb}
N 720 800 720 840 {lab=rstb}
N 680 730 680 800 {lab=a}
N 680 800 680 870 {lab=a}
N 720 700 720 670 {lab=vdda}
N 720 900 720 930 {lab=vss}
N 720 730 750 730 {lab=vdda}
N 720 870 750 870 {lab=vss}
C {lab_pin.sym} 720 670 1 0 {name=lM7s lab=vdda}
C {lab_pin.sym} 720 930 3 0 {name=lM8s lab=vss}
C {lab_pin.sym} 750 730 2 0 {name=lM7b lab=vdda}
C {lab_pin.sym} 750 870 2 0 {name=lM8b lab=vss}
T {reset pull-ups; one small stage behind rst} 760 690 0 0 0.2 0.2 {}
T {} 760 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1060 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1140 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1270 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1270 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 1030 720 1000 {lab=vdda}
N 720 1060 750 1060 {lab=vdda}
N 720 1090 720 1110 {lab=ns}
N 720 1140 750 1140 {lab=vdda}
N 720 1170 720 1200 {lab=lrst_n}
N 720 1200 720 1240 {lab=lrst_n}
N 860 1200 860 1240 {lab=lrst_n}
N 720 1300 720 1330 {lab=vss}
N 720 1270 750 1270 {lab=vss}
N 860 1300 860 1330 {lab=vss}
N 860 1270 890 1270 {lab=vss}
N 600 1200 640 1200 {lab=a}
N 640 1060 640 1270 {lab=a}
N 640 1060 680 1060 {lab=a}
N 640 1270 680 1270 {lab=a}
C {lab_pin.sym} 720 1000 1 0 {name=lM9s lab=vdda}
C {lab_pin.sym} 750 1060 2 0 {name=lM9b lab=vdda}
C {lab_pin.sym} 750 1140 2 0 {name=lM15b lab=vdda}
C {lab_pin.sym} 680 1140 0 0 {name=lM15g lab=d2}
C {lab_pin.sym} 720 1330 3 0 {name=lM10s lab=vss}
C {lab_pin.sym} 750 1270 2 0 {name=lM10b lab=vss}
C {lab_pin.sym} 860 1330 3 0 {name=lM16s lab=vss}
C {lab_pin.sym} 890 1270 2 0 {name=lM16b lab=vss}
C {lab_pin.sym} 820 1270 0 0 {name=lM16g lab=d2}
T {logic reset: NOR of a and its delayed copy d2, so lrst_n falls with EN at once and rises only after the receivers have woken (a HIT already high at EN is then no edge to the logic)} 760 960 0 0 0.2 0.2 {}
T {2u: series pair, rise untimed} 770 1100 0 0 0.16 0.16 {}
T {0.5u: falls with EN} 760 1290 0 0 0.16 0.16 {}
T {delay: d1 rises slowly, d2 falls slowly} 660 1380 0 0 0.2 0.2 {}
N 600 1200 600 1500 {lab=a}
N 600 1500 680 1500 {lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1430 0 0 {name=M11 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1570 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 680 1430 680 1570 {lab=a}
N 720 1400 720 1380 {lab=vdda}
N 720 1430 750 1430 {lab=vdda}
N 720 1460 720 1540 {lab=d1}
N 720 1600 720 1620 {lab=vss}
N 720 1570 750 1570 {lab=vss}
N 720 1500 880 1500 {lab=d1}
C {lab_pin.sym} 720 1380 1 0 {name=lM11s lab=vdda}
C {lab_pin.sym} 750 1430 2 0 {name=lM11b lab=vdda}
C {lab_pin.sym} 720 1620 3 0 {name=lM12s lab=vss}
C {lab_pin.sym} 750 1570 2 0 {name=lM12b lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1430 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1570 0 0 {name=M14 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 880 1430 880 1570 {lab=d1}
N 920 1400 920 1380 {lab=vdda}
N 920 1430 950 1430 {lab=vdda}
N 920 1460 920 1540 {lab=d2}
N 920 1600 920 1620 {lab=vss}
N 920 1570 950 1570 {lab=vss}
N 920 1500 980 1500 {lab=d2}
C {lab_pin.sym} 920 1380 1 0 {name=lM13s lab=vdda}
C {lab_pin.sym} 950 1430 2 0 {name=lM13b lab=vdda}
C {lab_pin.sym} 920 1620 3 0 {name=lM14s lab=vss}
C {lab_pin.sym} 950 1570 2 0 {name=lM14b lab=vss}
C {lab_pin.sym} 980 1500 2 0 {name=ld2 lab=d2}
T {long L: slow rise of d1} 760 1410 0 0 0.16 0.16 {}
T {long L: slow fall of d2} 960 1590 0 0 0.16 0.16 {}
