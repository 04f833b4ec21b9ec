v {xschem version=3.4.7 file_version=1.2
* ======================================================================
* tspc.sch : TSPC D flip-flop, rising edge, reset to zero
* ======================================================================
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=clk}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=rst}
C {opin.sym} -400 -480 0 0 {name=p4 lab=q}
C {opin.sym} -400 -440 0 0 {name=p5 lab=qb}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=vdda}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -560 0 0 {name=MP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -590 0 0 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 180 -560 0 1 {name=l2 sig_type=std_logic lab=d}
C {lab_pin.sym} 220 -530 0 0 {name=l3 sig_type=std_logic lab=n1}
C {lab_pin.sym} 220 -560 0 0 {name=l4 sig_type=std_logic lab=vdda}
T {input latch, open while clk low} 280 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -560 0 0 {name=MP2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -590 0 0 {name=l5 sig_type=std_logic lab=n1}
C {lab_pin.sym} 600 -560 0 1 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 640 -530 0 0 {name=l7 sig_type=std_logic lab=x}
C {lab_pin.sym} 640 -560 0 0 {name=l8 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -560 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -590 0 0 {name=l9 sig_type=std_logic lab=x}
C {lab_pin.sym} 1020 -560 0 1 {name=l10 sig_type=std_logic lab=d}
C {lab_pin.sym} 1060 -530 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -560 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -560 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -590 0 0 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1440 -560 0 1 {name=l14 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1480 -530 0 0 {name=l15 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1480 -560 0 0 {name=l16 sig_type=std_logic lab=vdda}
T {rst cuts the precharge} 1540 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -340 0 0 {name=MP4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -370 0 0 {name=l17 sig_type=std_logic lab=n2}
C {lab_pin.sym} 180 -340 0 1 {name=l18 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 -310 0 0 {name=l19 sig_type=std_logic lab=y}
C {lab_pin.sym} 220 -340 0 0 {name=l20 sig_type=std_logic lab=vdda}
T {precharge y while clk low} 280 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -340 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -370 0 0 {name=l21 sig_type=std_logic lab=y}
C {lab_pin.sym} 600 -340 0 1 {name=l22 sig_type=std_logic lab=x}
C {lab_pin.sym} 640 -310 0 0 {name=l23 sig_type=std_logic lab=n3}
C {lab_pin.sym} 640 -340 0 0 {name=l24 sig_type=std_logic lab=vss}
T {wide: y falls before qb dips far} 700 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -340 0 0 {name=MN3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -370 0 0 {name=l25 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1020 -340 0 1 {name=l26 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1060 -310 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -340 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -340 0 0 {name=MN4 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -370 0 0 {name=l29 sig_type=std_logic lab=y}
C {lab_pin.sym} 1440 -340 0 1 {name=l30 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1480 -310 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 -340 0 0 {name=l32 sig_type=std_logic lab=vss}
T {rst holds y low, qb high} 1540 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -120 0 0 {name=MP5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -150 0 0 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 180 -120 0 1 {name=l34 sig_type=std_logic lab=y}
C {lab_pin.sym} 220 -90 0 0 {name=l35 sig_type=std_logic lab=qb}
C {lab_pin.sym} 220 -120 0 0 {name=l36 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -120 0 0 {name=MN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -150 0 0 {name=l37 sig_type=std_logic lab=qb}
C {lab_pin.sym} 600 -120 0 1 {name=l38 sig_type=std_logic lab=clk}
C {lab_pin.sym} 640 -90 0 0 {name=l39 sig_type=std_logic lab=n4}
C {lab_pin.sym} 640 -120 0 0 {name=l40 sig_type=std_logic lab=vss}
T {output stage, evaluates on clk high} 700 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -120 0 0 {name=MN6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -150 0 0 {name=l41 sig_type=std_logic lab=n4}
C {lab_pin.sym} 1020 -120 0 1 {name=l42 sig_type=std_logic lab=y}
C {lab_pin.sym} 1060 -90 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -120 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -120 0 0 {name=MP6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -150 0 0 {name=l45 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1440 -120 0 1 {name=l46 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1480 -90 0 0 {name=l47 sig_type=std_logic lab=q}
C {lab_pin.sym} 1480 -120 0 0 {name=l48 sig_type=std_logic lab=vdda}
T {drives two flops, two jlatches and wire} 1540 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN7 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l49 sig_type=std_logic lab=q}
C {lab_pin.sym} 180 100 0 1 {name=l50 sig_type=std_logic lab=qb}
C {lab_pin.sym} 220 130 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 100 0 0 {name=l52 sig_type=std_logic lab=vss}
