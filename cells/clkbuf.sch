v {xschem version=3.4.7 file_version=1.2}
T {========================================================
clkbuf.sch : non-inverting clock buffer
========================================================} -40 -520 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 100 -185 0 0 {name=p1 lab=in}
C {opin.sym} 860 -185 0 0 {name=p2 lab=out}
C {iopin.sym} 100 -420 0 0 {name=p3 lab=vdda}
C {iopin.sym} 100 -380 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -250 0 0 {name=MP1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -250 0 0 {name=l1 sig_type=std_logic lab=vdda}
T {small input, light load on the tap} 345 -275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -120 0 0 {name=MN1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -120 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -250 0 0 {name=MP2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -250 0 0 {name=l3 sig_type=std_logic lab=vdda}
T {four clock pins and 10 fF of wire} 645 -275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -120 0 0 {name=MN2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -120 0 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 -280 0 0 {name=l5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 -280 0 0 {name=l6 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 -90 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -90 0 0 {name=l8 sig_type=std_logic lab=vss}
N 320 -220 320 -185 {}
N 320 -185 320 -150 {}
N 620 -220 620 -185 {}
N 620 -185 620 -150 {}
N 280 -250 220 -250 {}
N 220 -250 220 -185 {}
N 220 -185 220 -120 {}
N 220 -120 280 -120 {}
N 100 -185 220 -185 {}
N 320 -185 520 -185 {}
N 580 -250 520 -250 {}
N 520 -250 520 -185 {}
N 520 -185 520 -120 {}
N 520 -120 580 -120 {}
C {sg13g2_pr/cap_cpara.sym} 760 -155 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
T {wire to the clock pins, estimate} 780 -165 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 -125 0 0 {name=l9 sig_type=std_logic lab=vss}
N 620 -185 760 -185 {}
N 760 -185 860 -185 {}
