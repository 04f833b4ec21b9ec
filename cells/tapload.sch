v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tapload.sch : both dummy taps of one ring buffer} -100 -130 0 0 0.35 0.35 {}
T {pd unused: rails sit at full levels in power-down, so each output is driven} -100 -80 0 0 0.22 0.22 {}
T {as MPI of the tap} 245 68 0 0 0.2 0.2 {}
T {as MNI of the tap} 245 395 0 0 0.2 0.2 {}
T {as MPI of the tap} 725 68 0 0 0.2 0.2 {}
T {as MNI of the tap} 725 395 0 0 0.2 0.2 {}
T {as the real tap's clk:
clkbuf input and tap wire} 390 285 0 0 0.2 0.2 {}
N 220 30 240 30 {}
N 240 0 240 30 {}
N 220 450 240 450 {}
N 240 450 240 480 {}
N 220 60 220 240 {}
N 220 240 220 420 {}
N 160 30 180 30 {}
N 160 30 160 240 {}
N 160 240 160 450 {}
N 160 450 180 450 {}
N 700 30 720 30 {}
N 720 0 720 30 {}
N 700 450 720 450 {}
N 720 450 720 480 {}
N 700 60 700 240 {}
N 700 240 700 420 {}
N 640 30 660 30 {}
N 640 30 640 100 {}
N 640 100 640 450 {}
N 640 450 660 450 {}
N 220 240 280 240 {}
N 280 240 320 240 {}
N 320 240 320 300 {}
N 320 360 320 480 {}
N 700 240 760 240 {}
N 760 240 800 240 {}
N 800 240 800 300 {}
N 800 360 800 480 {}
N -40 240 160 240 {}
N -40 100 640 100 {}
N -40 0 220 0 {}
N 220 0 240 0 {}
N 240 0 700 0 {}
N 700 0 720 0 {}
N -40 480 220 480 {}
N 220 480 240 480 {}
N 240 480 320 480 {}
N 320 480 700 480 {}
N 700 480 720 480 {}
N 720 480 800 480 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 30 0 0 {name=MPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 450 0 0 {name=MNP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 30 0 0 {name=MPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 450 0 0 {name=MNN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 320 330 0 0 {name=CP model=cparasitic C=3.5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 800 330 0 0 {name=CN model=cparasitic C=3.5f spiceprefix=X}
C {lab_wire.sym} 280 240 0 0 {name=l1 sig_type=std_logic lab=xp}
C {lab_wire.sym} 760 240 0 0 {name=l2 sig_type=std_logic lab=xn}
C {ipin.sym} -40 240 0 0 {name=p3 sig_type=std_logic lab=inp}
C {ipin.sym} -40 100 0 0 {name=p4 sig_type=std_logic lab=inn}
C {ipin.sym} -40 400 0 0 {name=p5 sig_type=std_logic lab=pd}
C {iopin.sym} -40 0 0 1 {name=p6 sig_type=std_logic lab=vdda}
C {iopin.sym} -40 480 0 1 {name=p7 sig_type=std_logic lab=vss}
