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
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1130 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1270 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 720 1160 720 1200 {lab=lrst_n}
N 720 1200 720 1240 {lab=lrst_n}
N 680 1130 680 1200 {lab=a}
N 680 1200 680 1270 {lab=a}
N 720 1100 720 1070 {lab=vdda}
N 720 1300 720 1330 {lab=vss}
N 720 1130 750 1130 {lab=vdda}
N 720 1270 750 1270 {lab=vss}
C {lab_pin.sym} 720 1070 1 0 {name=lM9s lab=vdda}
C {lab_pin.sym} 720 1330 3 0 {name=lM10s lab=vss}
C {lab_pin.sym} 750 1130 2 0 {name=lM9b lab=vdda}
C {lab_pin.sym} 750 1270 2 0 {name=lM10b lab=vss}
T {logic reset, low while asleep} 760 1090 0 0 0.2 0.2 {}
T {} 760 1280 0 0 0.2 0.2 {}
