v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {logicin.sch : logic output into the core at standard-cell drive} -80 -100 0 0 0.35 0.35 {}
T {sizes of sg13g2_buf_1} -80 -60 0 0 0.25 0.25 {}
T {buf_1 input stage} 30 100 0 0 0.2 0.2 {}
T {buf_1 output stage} 390 100 0 0 0.2 0.2 {}
T {wire} 150 240 0 0 0.2 0.2 {}
N -80 0 120 0 {}
N 120 0 140 0 {}
N 140 0 380 0 {}
N 380 0 400 0 {}
N -80 320 120 320 {}
N 120 320 140 320 {}
N 140 320 220 320 {}
N 220 320 380 320 {}
N 380 320 400 320 {}
N 120 30 140 30 {}
N 140 0 140 30 {}
N 120 290 140 290 {}
N 140 290 140 320 {}
N 120 60 120 160 {}
N 120 160 120 260 {}
N 60 30 80 30 {}
N 60 30 60 160 {}
N 60 160 60 290 {}
N 60 290 80 290 {}
N -80 160 60 160 {}
N 380 30 400 30 {}
N 400 0 400 30 {}
N 380 290 400 290 {}
N 400 290 400 320 {}
N 380 60 380 160 {}
N 380 160 380 260 {}
N 320 30 340 30 {}
N 320 30 320 160 {}
N 320 160 320 290 {}
N 320 290 340 290 {}
N 120 160 220 160 {}
N 220 160 260 160 {}
N 260 160 320 160 {}
N 220 160 220 200 {}
N 220 260 220 320 {}
N 380 160 560 160 {}
C {ipin.sym} -80 160 0 0 {name=p1 sig_type=std_logic lab=in}
C {opin.sym} 560 160 0 0 {name=p2 sig_type=std_logic lab=out}
C {iopin.sym} -80 0 0 1 {name=p3 sig_type=std_logic lab=vdda}
C {iopin.sym} -80 320 0 1 {name=p4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 30 0 0 {name=M1 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 290 0 0 {name=M2 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 30 0 0 {name=M3 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 290 0 0 {name=M4 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 220 230 0 0 {name=C1 model=cparasitic C=0.2f spiceprefix=X}
C {lab_wire.sym} 260 160 0 0 {name=l5 sig_type=std_logic lab=x}
