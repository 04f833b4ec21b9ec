v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkbuf.sch : non-inverting clock buffer} -80 -100 0 0 0.35 0.35 {}
T {small input, light load on the tap} 20 100 0 0 0.2 0.2 {}
T {four clock pins and 10 fF of wire} 390 100 0 0 0.2 0.2 {}
T {wire to the clock pins, estimate} 540 190 0 0 0.2 0.2 {}
N -80 0 120 0 {}
N 120 0 140 0 {}
N 140 0 380 0 {}
N 380 0 400 0 {}
N -80 320 120 320 {}
N 120 320 140 320 {}
N 140 320 380 320 {}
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
N 120 160 320 160 {}
N 380 160 520 160 {}
N 520 160 640 160 {}
N 520 160 520 200 {}
N 520 260 520 320 {}
N 400 320 520 320 {}
C {ipin.sym} -80 160 0 0 {name=p1 sig_type=std_logic lab=in}
C {opin.sym} 640 160 0 0 {name=p2 sig_type=std_logic lab=out}
C {iopin.sym} -80 0 0 1 {name=p3 sig_type=std_logic lab=vdda}
C {iopin.sym} -80 320 0 1 {name=p4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 30 0 0 {name=MP1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 290 0 0 {name=MN1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 30 0 0 {name=MP2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 290 0 0 {name=MN2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 520 230 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
