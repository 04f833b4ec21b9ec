v {xschem version=3.4.7 file_version=1.2}
T {========================================================
tapload.sch : both dummy taps of one ring buffer
========================================================} -40 -520 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 100 -185 0 0 {name=p1 lab=inp}
C {ipin.sym} 600 -185 0 0 {name=p2 lab=inn}
C {ipin.sym} 100 -420 0 0 {name=p3 lab=pd}
C {iopin.sym} 100 -500 0 0 {name=p4 lab=vdda}
C {iopin.sym} 100 -460 0 0 {name=p5 lab=vss}
T {pd unused: rails sit at full levels in power-down, so each output is driven} 140 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -250 0 0 {name=MPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -250 0 0 {name=l1 sig_type=std_logic lab=vdda}
T {as MPI of the tap} 345 -275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -120 0 0 {name=MNP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -120 0 0 {name=l2 sig_type=std_logic lab=vss}
T {as MNI of the tap} 345 -145 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -280 0 0 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 -90 0 0 {name=l4 sig_type=std_logic lab=vss}
N 320 -220 320 -185 {}
N 320 -185 320 -150 {}
N 320 -185 340 -185 {}
N 280 -250 220 -250 {}
N 220 -250 220 -185 {}
N 220 -185 220 -120 {}
N 220 -120 280 -120 {}
N 100 -185 220 -185 {}
C {sg13g2_pr/cap_cpara.sym} 440 -155 0 0 {name=CP model=cparasitic C=0.5f spiceprefix=X}
T {wire stub only: the rail sees the input stage, so a clk-sized load here only costs power} 460 -165 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 -125 0 0 {name=l5 sig_type=std_logic lab=vss}
N 340 -185 440 -185 {}
C {lab_pin.sym} 340 -185 0 0 {name=l6 sig_type=std_logic lab=xp}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -250 0 0 {name=MPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -250 0 0 {name=l7 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -120 0 0 {name=MNN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -120 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -280 0 0 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 820 -90 0 0 {name=l10 sig_type=std_logic lab=vss}
N 820 -220 820 -185 {}
N 820 -185 820 -150 {}
N 820 -185 840 -185 {}
N 780 -250 720 -250 {}
N 720 -250 720 -185 {}
N 720 -185 720 -120 {}
N 720 -120 780 -120 {}
N 600 -185 720 -185 {}
C {sg13g2_pr/cap_cpara.sym} 940 -155 0 0 {name=CN model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 940 -125 0 0 {name=l11 sig_type=std_logic lab=vss}
N 840 -185 940 -185 {}
C {lab_pin.sym} 840 -185 0 0 {name=l12 sig_type=std_logic lab=xn}
