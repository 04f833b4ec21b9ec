v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx.sch : gated input receiver for HIT and REFCLK} -100 -150 0 0 0.35 0.35 {}
T {widths doubled for matching: 0.9 ps rms between two receivers at tt} -100 -100 0 0 0.22 0.22 {}
T {first stage nand(in, en)} 160 -50 0 0 0.25 0.25 {}
T {output inverter} 560 -50 0 0 0.25 0.25 {}
T {small: en is static,
holds x high} 120 110 0 0 0.2 0.2 {}
T {4u: x rises
for falling out} 405 70 0 0 0.2 0.2 {}
T {6u: x falls fast,
in nearest x} 405 270 0 0 0.2 0.2 {}
T {6u: stacked
with M1} 200 400 0 0 0.2 0.2 {}
T {x wire} 515 255 0 0 0.2 0.2 {}
T {10u: rising out
is the timed edge} 665 70 0 0 0.2 0.2 {}
T {5u: gdrv, clkbuf
and 5 fF wire} 665 380 0 0 0.2 0.2 {}
N 220 30 240 30 {}
N 240 0 240 30 {}
N 380 30 400 30 {}
N 400 0 400 30 {}
N 380 330 400 330 {}
N 400 330 400 450 {}
N 380 450 400 450 {}
N 400 450 400 480 {}
N 220 60 220 100 {}
N 220 100 380 100 {}
N 380 60 380 100 {}
N 380 100 380 240 {}
N 380 240 380 300 {}
N 380 360 380 390 {}
N 380 390 380 420 {}
N 300 30 340 30 {}
N 300 30 300 200 {}
N 300 200 300 330 {}
N 300 330 340 330 {}
N -40 200 300 200 {}
N -40 450 100 450 {}
N 100 450 340 450 {}
N 100 30 100 450 {}
N 100 30 180 30 {}
N 380 240 440 240 {}
N 440 240 500 240 {}
N 500 240 580 240 {}
N 500 240 500 300 {}
N 500 360 500 480 {}
N 640 30 660 30 {}
N 660 0 660 30 {}
N 640 450 660 450 {}
N 660 450 660 480 {}
N 640 60 640 240 {}
N 640 240 640 420 {}
N 580 30 600 30 {}
N 580 30 580 240 {}
N 580 240 580 450 {}
N 580 450 600 450 {}
N 640 240 760 240 {}
N -40 0 220 0 {}
N 220 0 240 0 {}
N 240 0 380 0 {}
N 380 0 400 0 {}
N 400 0 640 0 {}
N 640 0 660 0 {}
N -40 480 380 480 {}
N 380 480 400 480 {}
N 400 480 500 480 {}
N 500 480 640 480 {}
N 640 480 660 480 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 30 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 30 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 330 0 0 {name=M1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 450 0 0 {name=M2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 380 390 0 0 {name=l1 sig_type=std_logic lab=s1}
C {sg13g2_pr/cap_cpara.sym} 500 330 0 0 {name=C1 model=cparasitic C=0.3f spiceprefix=X}
C {lab_wire.sym} 440 240 0 0 {name=l2 sig_type=std_logic lab=x}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 30 0 0 {name=M6 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 450 0 0 {name=M5 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} -40 200 0 0 {name=p3 sig_type=std_logic lab=in}
C {ipin.sym} -40 450 0 0 {name=p4 sig_type=std_logic lab=en}
C {opin.sym} 760 240 0 0 {name=p5 sig_type=std_logic lab=out}
C {iopin.sym} -40 0 0 1 {name=p6 sig_type=std_logic lab=vdda}
C {iopin.sym} -40 480 0 1 {name=p7 sig_type=std_logic lab=vss}
