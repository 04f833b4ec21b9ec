v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pd load} 110 50 0 0 0.2 0.2 {}
T {cross-coupled
load} 330 50 0 0 0.2 0.2 {}
T {reset high} 570 50 0 0 0.2 0.2 {}
T {pull-down, 1.2u
beats both loads} 90 240 0 0 0.2 0.2 {}
T {reset low} 330 250 0 0 0.2 0.2 {}
T {pd load} 110 590 0 0 0.2 0.2 {}
T {cross-coupled
load} 330 590 0 0 0.2 0.2 {}
T {reset high} 570 590 0 0 0.2 0.2 {}
T {pull-down, 1.2u
beats both loads} 90 780 0 0 0.2 0.2 {}
T {reset low} 330 790 0 0 0.2 0.2 {}
T {dbuf.sch : pseudo-NMOS DCVSL buffer for latches and feed-forward} -100 -120 0 0 0.35 0.35 {}
T {outp rail: pulled down by inn, its load gated by outn} -100 -60 0 0 0.25 0.25 {}
T {outn rail, the same devices: pulled down by inp, its load gated by outp} -100 480 0 0 0.25 0.25 {}
T {cross-coupled PMOS give the DCVSL regeneration;
the weak pd load speeds the rise
and sets the power-down state} 160 345 0 0 0.2 0.2 {}
T {reset devices as in dcell} 720 85 0 0 0.2 0.2 {}
T {buffer delay must stay under 1.5 t_d
so that the feed-forward keeps its advance} 500 345 0 0 0.2 0.2 {}
T {wire to two latches, a tap
and a feed-forward input} 960 225 0 0 0.2 0.2 {}
T {wire to two latches, a tap
and a feed-forward input} 960 765 0 0 0.2 0.2 {}
N 220 30 240 30 {}
N 240 0 240 30 {}
N 460 30 480 30 {}
N 480 0 480 30 {}
N 700 30 720 30 {}
N 720 0 720 30 {}
N 220 290 240 290 {}
N 240 290 240 320 {}
N 460 290 480 290 {}
N 480 290 480 320 {}
N 220 60 220 170 {}
N 220 170 220 260 {}
N 460 60 460 170 {}
N 460 170 460 260 {}
N 700 60 700 170 {}
N 220 170 460 170 {}
N 460 170 700 170 {}
N 700 170 880 170 {}
N 880 170 1000 170 {}
N 880 170 880 210 {}
N 880 270 880 320 {}
N -40 0 220 0 {}
N 220 0 240 0 {}
N 240 0 460 0 {}
N 460 0 480 0 {}
N 480 0 700 0 {}
N 700 0 720 0 {}
N -40 320 220 320 {}
N 220 320 240 320 {}
N 240 320 460 320 {}
N 460 320 480 320 {}
N 480 320 880 320 {}
N -40 290 180 290 {}
N -40 220 400 220 {}
N 400 220 400 290 {}
N 400 290 420 290 {}
N -40 140 640 140 {}
N 640 30 640 140 {}
N 640 30 660 30 {}
N 360 30 420 30 {}
N 60 30 180 30 {}
N -40 30 60 30 {}
N 220 570 240 570 {}
N 240 540 240 570 {}
N 460 570 480 570 {}
N 480 540 480 570 {}
N 700 570 720 570 {}
N 720 540 720 570 {}
N 220 830 240 830 {}
N 240 830 240 860 {}
N 460 830 480 830 {}
N 480 830 480 860 {}
N 220 600 220 710 {}
N 220 710 220 800 {}
N 460 600 460 710 {}
N 460 710 460 800 {}
N 700 600 700 710 {}
N 220 710 460 710 {}
N 460 710 700 710 {}
N 700 710 880 710 {}
N 880 710 1000 710 {}
N 880 710 880 750 {}
N 880 810 880 860 {}
N -40 540 220 540 {}
N 220 540 240 540 {}
N 240 540 460 540 {}
N 460 540 480 540 {}
N 480 540 700 540 {}
N 700 540 720 540 {}
N -40 860 220 860 {}
N 220 860 240 860 {}
N 240 860 460 860 {}
N 460 860 480 860 {}
N 480 860 880 860 {}
N -40 830 180 830 {}
N -40 760 400 760 {}
N 400 760 400 830 {}
N 400 830 420 830 {}
N -40 680 640 680 {}
N 640 570 640 680 {}
N 640 570 660 570 {}
N 360 570 420 570 {}
N 60 570 180 570 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 30 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 30 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 30 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 290 0 0 {name=M3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 290 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 880 240 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 360 30 0 0 {name=l1 sig_type=std_logic lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 570 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 570 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 570 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 830 0 0 {name=M8 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 830 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 880 780 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 360 570 0 0 {name=l2 sig_type=std_logic lab=outp}
C {lab_pin.sym} 60 570 0 0 {name=l3 sig_type=std_logic lab=pd}
C {lab_pin.sym} -40 540 0 0 {name=l4 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -40 860 0 0 {name=l5 sig_type=std_logic lab=vss}
C {ipin.sym} -40 830 0 0 {name=p6 sig_type=std_logic lab=inp}
C {ipin.sym} -40 290 0 0 {name=p7 sig_type=std_logic lab=inn}
C {opin.sym} 1000 170 0 0 {name=p8 sig_type=std_logic lab=outp}
C {opin.sym} 1000 710 0 0 {name=p9 sig_type=std_logic lab=outn}
C {ipin.sym} -40 30 0 0 {name=p10 sig_type=std_logic lab=pd}
C {ipin.sym} -40 220 0 0 {name=p11 sig_type=std_logic lab=rlp}
C {ipin.sym} -40 140 0 0 {name=p12 sig_type=std_logic lab=rhpb}
C {ipin.sym} -40 760 0 0 {name=p13 sig_type=std_logic lab=rln}
C {ipin.sym} -40 680 0 0 {name=p14 sig_type=std_logic lab=rhnb}
C {iopin.sym} -40 0 0 1 {name=p15 sig_type=std_logic lab=vdda}
C {iopin.sym} -40 320 0 1 {name=p16 sig_type=std_logic lab=vss}
