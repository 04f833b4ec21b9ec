v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc.sch : TSPC D flip-flop, rising edge, reset to zero} -100 -130 0 0 0.35 0.35 {}
T {clk and rst reach their gates by name} -100 -80 0 0 0.22 0.22 {}
T {input latch, open while clk low;
clk device on top} 245 160 0 0 0.2 0.2 {}
T {n1 stays at vdda while d is high,
so x rises fast when d falls
(copy setup)} 245 245 0 0 0.2 0.2 {}
T {rst cuts the
precharge} 490 60 0 0 0.2 0.2 {}
T {precharge y
while clk low} 490 155 0 0 0.2 0.2 {}
T {wide: y falls fast,
the late edge} 490 270 0 0 0.2 0.2 {}
T {rst holds y low,
qb high} 830 380 0 0 0.2 0.2 {}
T {holds n3 in
power-down} 660 360 0 0 0.2 0.2 {}
T {qb rises after
y falls} 1010 80 0 0 0.2 0.2 {}
T {narrow stack: qb falls
as late as y, qb, q} 1010 270 0 0 0.2 0.2 {}
T {holds n4 in
power-down} 1160 360 0 0 0.2 0.2 {}
T {drives two flops,
two jlatches and wire} 1340 130 0 0 0.2 0.2 {}
N 220 30 240 30 {}
N 240 0 240 30 {}
N 220 120 240 120 {}
N 240 30 240 120 {}
N 220 450 240 450 {}
N 240 450 240 480 {}
N 220 60 220 90 {}
N 220 150 220 330 {}
N 220 330 220 420 {}
N 150 30 180 30 {}
N 140 120 180 120 {}
N 140 120 140 300 {}
N 140 300 140 450 {}
N 140 450 180 450 {}
N -40 300 140 300 {}
N 460 30 480 30 {}
N 480 0 480 30 {}
N 460 120 480 120 {}
N 480 30 480 120 {}
N 460 330 480 330 {}
N 480 330 480 450 {}
N 460 450 480 450 {}
N 480 450 480 480 {}
N 640 450 660 450 {}
N 660 450 660 480 {}
N 820 450 840 450 {}
N 840 450 840 480 {}
N 460 60 460 90 {}
N 460 150 460 240 {}
N 460 240 460 300 {}
N 460 360 460 390 {}
N 460 390 460 420 {}
N 400 30 420 30 {}
N 400 120 420 120 {}
N 400 450 420 450 {}
N 220 330 300 330 {}
N 300 330 420 330 {}
N 460 390 640 390 {}
N 640 390 640 420 {}
N 580 450 600 450 {}
N 760 450 780 450 {}
N 460 240 700 240 {}
N 700 240 820 240 {}
N 820 240 880 240 {}
N 820 240 820 420 {}
N 980 30 1000 30 {}
N 1000 0 1000 30 {}
N 980 330 1000 330 {}
N 1000 330 1000 450 {}
N 980 450 1000 450 {}
N 1000 450 1000 480 {}
N 1140 450 1160 450 {}
N 1160 450 1160 480 {}
N 980 60 980 240 {}
N 980 240 980 300 {}
N 980 360 980 390 {}
N 980 390 980 420 {}
N 880 30 940 30 {}
N 880 30 880 240 {}
N 880 240 880 450 {}
N 880 450 940 450 {}
N 930 330 940 330 {}
N 980 390 1140 390 {}
N 1140 390 1140 420 {}
N 1080 450 1100 450 {}
N 1320 30 1340 30 {}
N 1340 0 1340 30 {}
N 1320 450 1340 450 {}
N 1340 450 1340 480 {}
N 1320 60 1320 300 {}
N 1320 300 1320 420 {}
N 1260 30 1280 30 {}
N 1260 30 1260 240 {}
N 1260 240 1260 450 {}
N 1260 450 1280 450 {}
N 980 240 1260 240 {}
N 1260 240 1440 240 {}
N 1320 300 1440 300 {}
N -40 0 220 0 {}
N 220 0 240 0 {}
N 240 0 460 0 {}
N 460 0 480 0 {}
N 480 0 980 0 {}
N 980 0 1000 0 {}
N 1000 0 1320 0 {}
N 1320 0 1340 0 {}
N -40 480 220 480 {}
N 220 480 240 480 {}
N 240 480 460 480 {}
N 460 480 480 480 {}
N 480 480 640 480 {}
N 640 480 660 480 {}
N 660 480 820 480 {}
N 820 480 840 480 {}
N 840 480 980 480 {}
N 980 480 1000 480 {}
N 1000 480 1140 480 {}
N 1140 480 1160 480 {}
N 1160 480 1320 480 {}
N 1320 480 1340 480 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 30 0 0 {name=MP2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 120 0 0 {name=MP1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 450 0 0 {name=MN1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 150 30 0 0 {name=l1 sig_type=std_logic lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 30 0 0 {name=MP3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 120 0 0 {name=MP4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 330 0 0 {name=MN2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 450 0 0 {name=MN3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 450 0 0 {name=MN8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 450 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 30 0 0 {name=l2 sig_type=std_logic lab=rst}
C {lab_pin.sym} 400 120 0 0 {name=l3 sig_type=std_logic lab=clk}
C {lab_pin.sym} 400 450 0 0 {name=l4 sig_type=std_logic lab=clk}
C {lab_wire.sym} 300 330 0 0 {name=l5 sig_type=std_logic lab=x}
C {lab_pin.sym} 580 450 0 0 {name=l6 sig_type=std_logic lab=rst}
C {lab_pin.sym} 760 450 0 0 {name=l7 sig_type=std_logic lab=rst}
C {lab_wire.sym} 700 240 0 0 {name=l8 sig_type=std_logic lab=y}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 30 0 0 {name=MP5 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 330 0 0 {name=MN5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 450 0 0 {name=MN6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 450 0 0 {name=MN9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 930 330 0 0 {name=l9 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1080 450 0 0 {name=l10 sig_type=std_logic lab=rst}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 30 0 0 {name=MP6 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 450 0 0 {name=MN7 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {ipin.sym} -40 300 0 0 {name=p11 sig_type=std_logic lab=d}
C {ipin.sym} -40 200 0 0 {name=p12 sig_type=std_logic lab=clk}
C {ipin.sym} -40 380 0 0 {name=p13 sig_type=std_logic lab=rst}
C {opin.sym} 1440 300 0 0 {name=p14 sig_type=std_logic lab=q}
C {opin.sym} 1440 240 0 0 {name=p15 sig_type=std_logic lab=qb}
C {iopin.sym} -40 0 0 1 {name=p16 sig_type=std_logic lab=vdda}
C {iopin.sym} -40 480 0 1 {name=p17 sig_type=std_logic lab=vss}
