v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tap.sch : ring rail to full-swing clock, low in power-down} -100 -130 0 0 0.35 0.35 {}
T {inp unused: each rail carries one tap input (c on b_n, h on b_p)} -100 -80 0 0 0.22 0.22 {}
T {wide: s stays at vdda} 300 20 0 0 0.2 0.2 {}
T {wide: clk rises early
on inn falling} 300 115 0 0 0.2 0.2 {}
T {narrow: 0.1 V
rail low} 40 415 0 0 0.2 0.2 {}
T {clk low in power-down} 460 400 0 0 0.2 0.2 {}
T {holds s in
power-down} 510 180 0 0 0.2 0.2 {}
T {wire to the prescaler,
estimate} 635 355 0 0 0.2 0.2 {}
N 220 30 240 30 {}
N 240 0 240 30 {}
N 220 140 240 140 {}
N 240 30 240 140 {}
N 220 450 240 450 {}
N 240 450 240 480 {}
N 420 200 440 200 {}
N 440 200 440 450 {}
N 420 450 440 450 {}
N 440 450 440 480 {}
N 220 60 220 80 {}
N 220 80 220 110 {}
N 220 170 220 300 {}
N 220 300 220 420 {}
N 220 80 420 80 {}
N 420 80 420 170 {}
N 420 230 420 300 {}
N 420 300 420 420 {}
N 220 300 420 300 {}
N 420 300 560 300 {}
N 560 300 640 300 {}
N 560 300 560 340 {}
N 560 400 560 480 {}
N 140 140 180 140 {}
N 140 140 140 300 {}
N 140 300 140 450 {}
N 140 450 180 450 {}
N -40 300 140 300 {}
N -40 30 180 30 {}
N 340 200 380 200 {}
N 340 200 340 450 {}
N 340 450 380 450 {}
N -40 0 220 0 {}
N 220 0 240 0 {}
N -40 480 220 480 {}
N 220 480 240 480 {}
N 240 480 420 480 {}
N 420 480 440 480 {}
N 440 480 560 480 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 30 0 0 {name=MPD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 140 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 450 0 0 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MNS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 450 0 0 {name=MNC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 560 370 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 340 200 0 0 {name=l1 sig_type=std_logic lab=pd}
C {ipin.sym} -40 400 0 0 {name=p2 sig_type=std_logic lab=inp}
C {ipin.sym} -40 300 0 0 {name=p3 sig_type=std_logic lab=inn}
C {opin.sym} 640 300 0 0 {name=p4 sig_type=std_logic lab=clk}
C {ipin.sym} -40 30 0 0 {name=p5 sig_type=std_logic lab=pd}
C {iopin.sym} -40 0 0 1 {name=p6 sig_type=std_logic lab=vdda}
C {iopin.sym} -40 480 0 1 {name=p7 sig_type=std_logic lab=vss}
