v {xschem version=3.4.7 file_version=1.2
* ======================================================================
* tap.sch : ring rail pair to full-swing clock
* ======================================================================
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -520 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=pd}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=vdda}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -560 0 0 {name=MPH l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -590 0 0 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 180 -560 0 1 {name=l2 sig_type=std_logic lab=pd}
C {lab_pin.sym} 220 -530 0 0 {name=l3 sig_type=std_logic lab=vh}
C {lab_pin.sym} 220 -560 0 0 {name=l4 sig_type=std_logic lab=vdda}
T {shared pd header; a floating rail draws nothing asleep} 280 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -560 0 0 {name=MP1n l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -590 0 0 {name=l5 sig_type=std_logic lab=vh}
C {lab_pin.sym} 600 -560 0 1 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 640 -530 0 0 {name=l7 sig_type=std_logic lab=xn}
C {lab_pin.sym} 640 -560 0 0 {name=l8 sig_type=std_logic lab=vdda}
T {wide: rises early on inn falling} 700 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -560 0 0 {name=MN1n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -590 0 0 {name=l9 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1020 -560 0 1 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1060 -530 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -560 0 0 {name=l12 sig_type=std_logic lab=vss}
T {narrow: skewed, 0.15 V rail low} 1120 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -560 0 0 {name=MC1n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -590 0 0 {name=l13 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1440 -560 0 1 {name=l14 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1480 -530 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 -560 0 0 {name=l16 sig_type=std_logic lab=vss}
T {xn low in pd, so clk is low} 1540 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -340 0 0 {name=MP1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -370 0 0 {name=l17 sig_type=std_logic lab=vh}
C {lab_pin.sym} 180 -340 0 1 {name=l18 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 -310 0 0 {name=l19 sig_type=std_logic lab=xp}
C {lab_pin.sym} 220 -340 0 0 {name=l20 sig_type=std_logic lab=vdda}
T {inp twin, rails load alike} 280 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -340 0 0 {name=MN1p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -370 0 0 {name=l21 sig_type=std_logic lab=xp}
C {lab_pin.sym} 600 -340 0 1 {name=l22 sig_type=std_logic lab=inp}
C {lab_pin.sym} 640 -310 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 -340 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -340 0 0 {name=MC1p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -370 0 0 {name=l25 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1020 -340 0 1 {name=l26 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1060 -310 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -340 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -340 0 0 {name=MP2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -370 0 0 {name=l29 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1440 -340 0 1 {name=l30 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1480 -310 0 0 {name=l31 sig_type=std_logic lab=z}
C {lab_pin.sym} 1480 -340 0 0 {name=l32 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -120 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -150 0 0 {name=l33 sig_type=std_logic lab=z}
C {lab_pin.sym} 180 -120 0 1 {name=l34 sig_type=std_logic lab=xn}
C {lab_pin.sym} 220 -90 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -120 0 0 {name=l36 sig_type=std_logic lab=vss}
T {skewed for the falling edge} 280 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -120 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -150 0 0 {name=l37 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 600 -120 0 1 {name=l38 sig_type=std_logic lab=z}
C {lab_pin.sym} 640 -90 0 0 {name=l39 sig_type=std_logic lab=clk}
C {lab_pin.sym} 640 -120 0 0 {name=l40 sig_type=std_logic lab=vdda}
T {drives a clkbuf and a short wire} 700 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -120 0 0 {name=MN3 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -150 0 0 {name=l41 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1020 -120 0 1 {name=l42 sig_type=std_logic lab=z}
C {lab_pin.sym} 1060 -90 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -120 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1460 -120 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1460 -150 0 0 {name=l45 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1460 -90 0 0 {name=l46 sig_type=std_logic lab=vss}
T {wire to the prescaler, estimate} 1540 -180 0 0 0.2 0.2 {}
