v {xschem version=3.4.7 file_version=1.2}
T {========================================================
rx.sch : gated input receiver for HIT and REFCLK
========================================================} -40 -420 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -40 -300 0 0 {name=p1 lab=in}
C {ipin.sym} -40 -270 0 0 {name=p2 lab=en}
C {opin.sym} -40 -240 0 0 {name=p3 lab=out}
C {iopin.sym} -40 -210 0 0 {name=p4 lab=vdda}
C {iopin.sym} -40 -180 0 0 {name=p5 lab=vss}
T {first stage nand(in, en)} 200 -340 0 0 0.3 0.3 {}
T {widths doubled for matching: 0.9 ps rms between two receivers at tt} 200 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l1 lab=x}
C {lab_pin.sym} 180 -200 0 0 {name=l2 lab=in}
C {lab_pin.sym} 220 -230 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 220 -200 0 1 {name=l4 lab=vdda}
T {4u: x rises for falling out} 290 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -170 0 1 {name=l5 lab=x}
C {lab_pin.sym} 680 -200 0 0 {name=l6 lab=en}
C {lab_pin.sym} 720 -230 0 1 {name=l7 lab=vdda}
C {lab_pin.sym} 720 -200 0 1 {name=l8 lab=vdda}
T {small: en is static, holds x high} 790 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=x}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=s1}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=vss}
T {6u: x falls fast, in nearest x} 290 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 140 0 0 {name=M2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 110 0 1 {name=l13 lab=s1}
C {lab_pin.sym} 180 140 0 0 {name=l14 lab=en}
C {lab_pin.sym} 220 170 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 220 140 0 1 {name=l16 lab=vss}
T {6u: stacked with M1} 290 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 60 0 0 {name=C1 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 700 30 0 1 {name=l17 lab=x}
C {lab_pin.sym} 700 90 0 1 {name=l18 lab=vss}
T {x wire} 760 50 0 0 0.2 0.2 {}
T {output inverter} 1200 -340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=M6 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -170 0 1 {name=l19 lab=out}
C {lab_pin.sym} 1180 -200 0 0 {name=l20 lab=x}
C {lab_pin.sym} 1220 -230 0 1 {name=l21 lab=vdda}
C {lab_pin.sym} 1220 -200 0 1 {name=l22 lab=vdda}
T {10u: rising out is the timed edge} 1290 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M5 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l23 lab=out}
C {lab_pin.sym} 1180 0 0 0 {name=l24 lab=x}
C {lab_pin.sym} 1220 30 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l26 lab=vss}
T {5u: gdrv, clkbuf and 5 fF wire} 1290 -10 0 0 0.2 0.2 {}
