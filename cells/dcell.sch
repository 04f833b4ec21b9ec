v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dcell.sch : pseudo-differential pseudo-NMOS ring delay cell} 0 -400 0 0 0.5 0.5 {}
T {ports} 0 -320 0 0 0.3 0.3 {}
T {loads on while pd low; static current only when the rail is low} 200 -260 0 0 0.2 0.2 {}
T {primary and feed-forward NMOS equal: the feed-forward edge leads by about 1.5 t_d, so an equal device gives a large eta for little gate load} 200 -230 0 0 0.2 0.2 {}
T {reset devices minimum width, identical on both rails: the ring picks pull-down or pull-up per rail by tying the gates} 200 -200 0 0 0.2 0.2 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 -280 0 0 {name=p2 lab=inn}
C {ipin.sym} 0 -260 0 0 {name=p3 lab=ffp}
C {ipin.sym} 0 -240 0 0 {name=p4 lab=ffn}
C {opin.sym} 0 -220 0 0 {name=p5 lab=outp}
C {opin.sym} 0 -200 0 0 {name=p6 lab=outn}
C {ipin.sym} 0 -180 0 0 {name=p7 lab=pd}
C {ipin.sym} 0 -160 0 0 {name=p8 lab=rlp}
C {ipin.sym} 0 -140 0 0 {name=p9 lab=rhpb}
C {ipin.sym} 0 -120 0 0 {name=p10 lab=rln}
C {ipin.sym} 0 -100 0 0 {name=p11 lab=rhnb}
C {iopin.sym} 0 -80 0 0 {name=p12 lab=vdda}
C {iopin.sym} 0 -60 0 0 {name=p13 lab=vss}

T {outp rail} 100 -20 0 0 0.3 0.3 {}
T {load: 1u sets rise time against about 8 fF; 25 ps LSB at tt, 41 ps at ss (schematic)} 60 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 50 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 50 0 0 {name=l1 lab=pd}
C {lab_pin.sym} 120 20 0 0 {name=l2 lab=vdda}
C {lab_pin.sym} 120 80 0 0 {name=l3 lab=outp}
C {lab_pin.sym} 120 50 0 0 {name=l4 lab=vdda}
T {primary pull-down} 260 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 50 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 50 0 0 {name=l5 lab=inn}
C {lab_pin.sym} 320 20 0 0 {name=l6 lab=outp}
C {lab_pin.sym} 320 80 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 50 0 0 {name=l8 lab=vss}
T {feed-forward pull-down} 460 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 50 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 50 0 0 {name=l9 lab=ffn}
C {lab_pin.sym} 520 20 0 0 {name=l10 lab=outp}
C {lab_pin.sym} 520 80 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 520 50 0 0 {name=l12 lab=vss}
T {reset low} 660 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 50 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 50 0 0 {name=l13 lab=rlp}
C {lab_pin.sym} 720 20 0 0 {name=l14 lab=outp}
C {lab_pin.sym} 720 80 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 720 50 0 0 {name=l16 lab=vss}
T {reset high} 860 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 50 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 50 0 0 {name=l17 lab=rhpb}
C {lab_pin.sym} 920 20 0 0 {name=l18 lab=vdda}
C {lab_pin.sym} 920 80 0 0 {name=l19 lab=outp}
C {lab_pin.sym} 920 50 0 0 {name=l20 lab=vdda}
T {wire load: none here; the drawn cell and the ring core are extracted (layout/ring.tcl)} 1060 120 0 0 0.2 0.2 {}

T {outn rail, the same devices} 100 230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 300 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 300 0 0 {name=l23 lab=pd}
C {lab_pin.sym} 120 270 0 0 {name=l24 lab=vdda}
C {lab_pin.sym} 120 330 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 120 300 0 0 {name=l26 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 300 0 0 {name=l27 lab=inp}
C {lab_pin.sym} 320 270 0 0 {name=l28 lab=outn}
C {lab_pin.sym} 320 330 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 300 0 0 {name=l31 lab=ffp}
C {lab_pin.sym} 520 270 0 0 {name=l32 lab=outn}
C {lab_pin.sym} 520 330 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 520 300 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 300 0 0 {name=l35 lab=rln}
C {lab_pin.sym} 720 270 0 0 {name=l36 lab=outn}
C {lab_pin.sym} 720 330 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 720 300 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 300 0 0 {name=l39 lab=rhnb}
C {lab_pin.sym} 920 270 0 0 {name=l40 lab=vdda}
C {lab_pin.sym} 920 330 0 0 {name=l41 lab=outn}
C {lab_pin.sym} 920 300 0 0 {name=l42 lab=vdda}
