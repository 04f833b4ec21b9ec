v {xschem version=3.4.7 file_version=1.2}
T {========================================================
logicin.sch : logic output into the core at standard-cell drive
========================================================} -40 -420 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -40 -300 0 0 {name=p1 lab=in}
C {opin.sym} -40 -270 0 0 {name=p2 lab=out}
C {iopin.sym} -40 -240 0 0 {name=p3 lab=vdda}
C {iopin.sym} -40 -210 0 0 {name=p4 lab=vss}
T {sizes of sg13g2_buf_1} 200 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M1 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l1 lab=x}
C {lab_pin.sym} 180 -200 0 0 {name=l2 lab=in}
C {lab_pin.sym} 220 -230 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 220 -200 0 1 {name=l4 lab=vdda}
T {buf_1 input stage} 290 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=0.55u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=x}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=M3 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -170 0 1 {name=l9 lab=out}
C {lab_pin.sym} 680 -200 0 0 {name=l10 lab=x}
C {lab_pin.sym} 720 -230 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 720 -200 0 1 {name=l12 lab=vdda}
T {buf_1 output stage} 790 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=M4 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l13 lab=out}
C {lab_pin.sym} 680 0 0 0 {name=l14 lab=x}
C {lab_pin.sym} 720 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 -100 0 0 {name=C1 model=cparasitic C=0.2f spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 1 {name=l17 lab=x}
C {lab_pin.sym} 1200 -70 0 1 {name=l18 lab=vss}
T {wire} 1260 -110 0 0 0.2 0.2 {}
