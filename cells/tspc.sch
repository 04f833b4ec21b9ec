v {xschem version=3.4.7 file_version=1.2}
T {========================================================
tspc.sch : TSPC D flip-flop, rising edge, reset to zero
========================================================} -40 -520 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -40 -160 0 0 {name=p1 lab=d}
C {ipin.sym} -40 -440 0 0 {name=p2 lab=clk}
C {ipin.sym} -40 -480 0 0 {name=p3 lab=rst}
C {opin.sym} 1250 -230 0 0 {name=p4 lab=q}
C {opin.sym} 1000 -370 0 0 {name=p5 lab=qb}
C {iopin.sym} -40 -560 0 0 {name=p6 lab=vdda}
C {iopin.sym} -40 -520 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=MP2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -300 0 0 {name=l1 sig_type=std_logic lab=vdda}
T {input latch, open while clk low; clk device on top} 145 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MP1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -200 0 0 {name=l2 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -60 0 0 {name=MN1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -60 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -330 0 0 {name=l4 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 120 -30 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 -300 0 0 {name=l6 sig_type=std_logic lab=clk}
N 120 -270 120 -230 {}
N 120 -170 120 -130 {}
N 120 -130 120 -90 {}
N 80 -200 40 -200 {}
N 40 -200 40 -160 {}
N 40 -160 40 -60 {}
N 40 -60 80 -60 {}
N -40 -160 40 -160 {}
T {n1 stays at vdda while d is high, so x rises fast when d falls (copy setup)} 140 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MP3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -400 0 0 {name=l7 sig_type=std_logic lab=vdda}
T {rst cuts the precharge} 445 -425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MP4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -300 0 0 {name=l8 sig_type=std_logic lab=vdda}
T {precharge y while clk low} 445 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -160 0 0 {name=MN2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -160 0 0 {name=l9 sig_type=std_logic lab=vss}
T {wide: y falls fast, the late edge} 445 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 0 {name=MN3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -60 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -430 0 0 {name=l11 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 380 -400 0 0 {name=l12 sig_type=std_logic lab=rst}
C {lab_pin.sym} 380 -300 0 0 {name=l13 sig_type=std_logic lab=clk}
C {lab_pin.sym} 380 -60 0 0 {name=l14 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 -30 0 0 {name=l15 sig_type=std_logic lab=vss}
N 420 -370 420 -330 {}
N 420 -270 420 -230 {}
N 420 -230 420 -190 {}
N 420 -130 420 -110 {}
N 420 -110 420 -90 {}
N 120 -130 250 -130 {}
N 250 -130 250 -160 {}
N 250 -160 380 -160 {}
C {lab_pin.sym} 250 -130 0 0 {name=l16 sig_type=std_logic lab=x}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -160 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -160 0 0 {name=l17 sig_type=std_logic lab=vss}
T {rst holds y low, qb high} 565 -185 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 -130 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -160 0 0 {name=l19 sig_type=std_logic lab=rst}
N 420 -230 540 -230 {}
N 540 -230 540 -190 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -60 0 0 {name=MN8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -60 0 0 {name=l20 sig_type=std_logic lab=vss}
T {holds n3 in power-down} 665 -85 0 0 0.2 0.2 {}
C {lab_pin.sym} 640 -30 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 -60 0 0 {name=l22 sig_type=std_logic lab=rst}
N 420 -110 640 -110 {}
N 640 -110 640 -90 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MP5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -300 0 0 {name=l23 sig_type=std_logic lab=vdda}
T {qb rises after y falls} 845 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -160 0 0 {name=MN5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -160 0 0 {name=l24 sig_type=std_logic lab=vss}
T {narrow stack: qb falls as late as y, qb, q} 845 -185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -60 0 0 {name=MN6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -60 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -330 0 0 {name=l26 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 780 -160 0 0 {name=l27 sig_type=std_logic lab=clk}
C {lab_pin.sym} 820 -30 0 0 {name=l28 sig_type=std_logic lab=vss}
N 820 -270 820 -230 {}
N 820 -230 820 -190 {}
N 820 -130 820 -110 {}
N 820 -110 820 -90 {}
N 540 -230 700 -230 {}
C {lab_pin.sym} 700 -230 0 1 {name=l29 sig_type=std_logic lab=y}
N 700 -300 700 -230 {}
N 700 -230 700 -60 {}
N 700 -300 780 -300 {}
N 700 -60 780 -60 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -60 0 0 {name=MN9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -60 0 0 {name=l30 sig_type=std_logic lab=vss}
T {holds n4 in power-down} 965 -85 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 -30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 -60 0 0 {name=l32 sig_type=std_logic lab=rst}
N 820 -110 940 -110 {}
N 940 -110 940 -90 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=MP6 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -300 0 0 {name=l33 sig_type=std_logic lab=vdda}
T {drives two flops, two jlatches and wire} 1145 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -160 0 0 {name=MN7 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -160 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 -330 0 0 {name=l35 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1120 -130 0 0 {name=l36 sig_type=std_logic lab=vss}
N 820 -230 1000 -230 {}
N 1000 -370 1000 -300 {}
N 1000 -300 1000 -230 {}
N 1000 -230 1000 -160 {}
N 1000 -300 1080 -300 {}
N 1000 -160 1080 -160 {}
N 1120 -270 1120 -230 {}
N 1120 -230 1120 -190 {}
N 1120 -230 1250 -230 {}
