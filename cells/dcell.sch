v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {load} 130 50 0 0 0.2 0.2 {}
T {reset high} 570 50 0 0 0.2 0.2 {}
T {primary} 110 250 0 0 0.2 0.2 {}
T {feed-forward} 290 250 0 0 0.2 0.2 {}
T {reset low} 570 250 0 0 0.2 0.2 {}
T {load} 130 590 0 0 0.2 0.2 {}
T {reset high} 570 590 0 0 0.2 0.2 {}
T {primary} 110 790 0 0 0.2 0.2 {}
T {feed-forward} 290 790 0 0 0.2 0.2 {}
T {reset low} 570 790 0 0 0.2 0.2 {}
T {dcell.sch : pseudo-differential pseudo-NMOS ring delay cell} -100 -120 0 0 0.35 0.35 {}
T {outp rail: pulled down by inn and its feed-forward ffn} -100 -60 0 0 0.25 0.25 {}
T {outn rail, the same devices: pulled down by inp and ffp} -100 480 0 0 0.25 0.25 {}
T {on while pd low; static current only when the rail is low;
1u sets the rise time against about 8 fF:
25 ps LSB at tt, 41 ps at ss (schematic)} 250 70 0 0 0.2 0.2 {}
T {reset devices minimum width, identical on both rails:
the ring picks pull-down or pull-up per rail by tying the gates} 720 85 0 0 0.2 0.2 {}
T {primary and feed-forward NMOS equal: the feed-forward edge is ahead by about 1.5 t_d,
so an equal device gives a large eta for little gate load} 160 345 0 0 0.2 0.2 {}
T {wire to the next cell
(two pitches) and the buffer} 960 225 0 0 0.2 0.2 {}
T {wire to the next cell
(two pitches) and the buffer} 960 765 0 0 0.2 0.2 {}
N 220 30 240 30 {}
N 240 0 240 30 {}
N 700 30 720 30 {}
N 720 0 720 30 {}
N 220 290 240 290 {}
N 240 290 240 320 {}
N 460 290 480 290 {}
N 480 290 480 320 {}
N 700 290 720 290 {}
N 720 290 720 320 {}
N 220 60 220 170 {}
N 220 170 220 260 {}
N 460 170 460 260 {}
N 700 60 700 170 {}
N 700 170 700 260 {}
N 220 170 460 170 {}
N 460 170 700 170 {}
N 700 170 880 170 {}
N 880 170 1000 170 {}
N 880 170 880 210 {}
N 880 270 880 320 {}
N -40 0 220 0 {}
N 220 0 240 0 {}
N 240 0 700 0 {}
N 700 0 720 0 {}
N -40 320 220 320 {}
N 220 320 240 320 {}
N 240 320 460 320 {}
N 460 320 480 320 {}
N 480 320 700 320 {}
N 700 320 720 320 {}
N 720 320 880 320 {}
N -40 290 180 290 {}
N -40 230 400 230 {}
N 400 230 400 290 {}
N 400 290 420 290 {}
N -40 210 640 210 {}
N 640 210 640 290 {}
N 640 290 660 290 {}
N -40 140 640 140 {}
N 640 30 640 140 {}
N 640 30 660 30 {}
N 60 30 180 30 {}
N -40 30 60 30 {}
N 220 570 240 570 {}
N 240 540 240 570 {}
N 700 570 720 570 {}
N 720 540 720 570 {}
N 220 830 240 830 {}
N 240 830 240 860 {}
N 460 830 480 830 {}
N 480 830 480 860 {}
N 700 830 720 830 {}
N 720 830 720 860 {}
N 220 600 220 710 {}
N 220 710 220 800 {}
N 460 710 460 800 {}
N 700 600 700 710 {}
N 700 710 700 800 {}
N 220 710 460 710 {}
N 460 710 700 710 {}
N 700 710 880 710 {}
N 880 710 1000 710 {}
N 880 710 880 750 {}
N 880 810 880 860 {}
N -40 540 220 540 {}
N 220 540 240 540 {}
N 240 540 700 540 {}
N 700 540 720 540 {}
N -40 860 220 860 {}
N 220 860 240 860 {}
N 240 860 460 860 {}
N 460 860 480 860 {}
N 480 860 700 860 {}
N 700 860 720 860 {}
N 720 860 880 860 {}
N -40 830 180 830 {}
N -40 770 400 770 {}
N 400 770 400 830 {}
N 400 830 420 830 {}
N -40 750 640 750 {}
N 640 750 640 830 {}
N 640 830 660 830 {}
N -40 680 640 680 {}
N 640 570 640 680 {}
N 640 570 660 570 {}
N 60 570 180 570 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 30 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 30 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 290 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 290 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 290 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 880 240 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 570 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 570 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 830 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 830 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 830 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 880 780 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 60 570 0 0 {name=l1 sig_type=std_logic lab=pd}
C {lab_pin.sym} -40 540 0 0 {name=l2 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -40 860 0 0 {name=l3 sig_type=std_logic lab=vss}
C {ipin.sym} -40 830 0 0 {name=p4 sig_type=std_logic lab=inp}
C {ipin.sym} -40 290 0 0 {name=p5 sig_type=std_logic lab=inn}
C {ipin.sym} -40 770 0 0 {name=p6 sig_type=std_logic lab=ffp}
C {ipin.sym} -40 230 0 0 {name=p7 sig_type=std_logic lab=ffn}
C {opin.sym} 1000 170 0 0 {name=p8 sig_type=std_logic lab=outp}
C {opin.sym} 1000 710 0 0 {name=p9 sig_type=std_logic lab=outn}
C {ipin.sym} -40 30 0 0 {name=p10 sig_type=std_logic lab=pd}
C {ipin.sym} -40 210 0 0 {name=p11 sig_type=std_logic lab=rlp}
C {ipin.sym} -40 140 0 0 {name=p12 sig_type=std_logic lab=rhpb}
C {ipin.sym} -40 750 0 0 {name=p13 sig_type=std_logic lab=rln}
C {ipin.sym} -40 680 0 0 {name=p14 sig_type=std_logic lab=rhnb}
C {iopin.sym} -40 0 0 1 {name=p15 sig_type=std_logic lab=vdda}
C {iopin.sym} -40 320 0 1 {name=p16 sig_type=std_logic lab=vss}
