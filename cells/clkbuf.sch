v {xschem version=3.4.7 file_version=1.2
* ======================================================================
* clkbuf.sch : non-inverting clock buffer
* ======================================================================
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=in}
C {opin.sym} -400 -560 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=vdda}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -560 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -590 0 0 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 180 -560 0 1 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 -530 0 0 {name=l3 sig_type=std_logic lab=mid}
C {lab_pin.sym} 220 -560 0 0 {name=l4 sig_type=std_logic lab=vdda}
T {small input, light load on the source} 280 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -560 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -590 0 0 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} 600 -560 0 1 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 640 -530 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 -560 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -560 0 0 {name=MP2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -590 0 0 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1020 -560 0 1 {name=l10 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1060 -530 0 0 {name=l11 sig_type=std_logic lab=out}
C {lab_pin.sym} 1060 -560 0 0 {name=l12 sig_type=std_logic lab=vdda}
T {fan-out 3: wire and up to four clock pins} 1120 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -560 0 0 {name=MN2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -590 0 0 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 1440 -560 0 1 {name=l14 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1480 -530 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 -560 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 -340 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 -370 0 0 {name=l17 sig_type=std_logic lab=out}
C {lab_pin.sym} 200 -310 0 0 {name=l18 sig_type=std_logic lab=vss}
T {wire to the clock pins, estimate} 280 -400 0 0 0.2 0.2 {}
