v {xschem version=3.4.7 file_version=1.2}
T {========================================================
tap.sch : ring rail to full-swing clock, low in power-down
========================================================} -40 -520 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 200 -420 0 0 {name=p1 lab=inp}
C {ipin.sym} 200 -130 0 0 {name=p2 lab=inn}
C {opin.sym} 860 -130 0 0 {name=p3 lab=clk}
C {ipin.sym} 200 -460 0 0 {name=p4 lab=pd}
C {iopin.sym} 200 -540 0 0 {name=p5 lab=vdda}
C {iopin.sym} 200 -500 0 0 {name=p6 lab=vss}
T {inp unused: each rail carries one tap input (c on b_n, h on b_p)} 240 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MPD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -300 0 0 {name=l1 sig_type=std_logic lab=vdda}
T {wide: s stays at vdda} 445 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -200 0 0 {name=l2 sig_type=std_logic lab=vdda}
T {wide: clk rises early on inn falling} 445 -225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 0 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -60 0 0 {name=l3 sig_type=std_logic lab=vss}
T {narrow: 0.1 V rail low} 445 -85 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -330 0 0 {name=l4 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 380 -300 0 0 {name=l5 sig_type=std_logic lab=pd}
C {lab_pin.sym} 420 -30 0 0 {name=l6 sig_type=std_logic lab=vss}
N 420 -270 420 -250 {}
N 420 -250 420 -230 {}
N 420 -170 420 -130 {}
N 420 -130 420 -90 {}
N 380 -200 300 -200 {}
N 300 -200 300 -130 {}
N 300 -130 300 -60 {}
N 300 -60 380 -60 {}
N 200 -130 300 -130 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -60 0 0 {name=MNC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -60 0 0 {name=l7 sig_type=std_logic lab=vss}
T {clk low in power-down} 565 -85 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 -30 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -60 0 0 {name=l9 sig_type=std_logic lab=pd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MNS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -200 0 0 {name=l10 sig_type=std_logic lab=vss}
T {holds s in power-down} 645 -225 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -200 0 0 {name=l11 sig_type=std_logic lab=pd}
N 420 -250 620 -250 {}
N 620 -250 620 -230 {}
C {sg13g2_pr/cap_cpara.sym} 760 -100 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
T {wire to the prescaler, estimate} 780 -110 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 -70 0 0 {name=l12 sig_type=std_logic lab=vss}
N 420 -130 540 -130 {}
N 540 -130 620 -130 {}
N 620 -130 760 -130 {}
N 540 -130 540 -90 {}
N 620 -130 620 -170 {}
N 760 -130 860 -130 {}
