v {xschem version=3.4.7 file_version=1.2
* ======================================================================
* jlatch.sch : Johnson bit latch, transparent while g high
* ======================================================================
}
G {}
K {}
V {}
S {}
E {}
T {jlatch: static latch for one Johnson bit, of the fine latch's own kind} 40 -760 0 0 0.4 0.4 {}
T {d, delayed through two inverters (one N and one P edge, as the fine latch front end) and its inverse set y, yb through NMOS writes} 40 -710 0 0 0.22 0.22 {}
T {g high: the tail lets the writes flip the keeper and q follows d; g falling: the tail opens, the keeper holds} 40 -680 0 0 0.22 0.22 {}
T {every node is driven by a static gate, so nothing floats in power-down (pd is not needed)} 40 -650 0 0 0.22 0.22 {}
C {ipin.sym} 40 -265 0 0 {name=p1 lab=d}
C {ipin.sym} 40 60 0 0 {name=p2 lab=g}
C {opin.sym} 1840 -265 0 0 {name=p3 lab=q}
C {ipin.sym} 40 100 0 0 {name=p4 lab=pd}
T {pd: unused, for the bank pin order} 60 120 0 0 0.16 0.16 {}
C {iopin.sym} 40 -560 0 0 {name=p5 lab=vdda}
C {iopin.sym} 40 -520 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -330 0 0 {name=MAP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 250 -330 2 0 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 220 -380 1 0 {name=l2 sig_type=std_logic lab=vdda}
T {2x N: even db edges} 250 -294 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MAN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 250 -200 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -150 3 0 {name=l4 sig_type=std_logic lab=vss}
T {minimum} 250 -164 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -330 0 0 {name=MBP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 430 -330 2 0 {name=l5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 400 -380 1 0 {name=l6 sig_type=std_logic lab=vdda}
T {as MAP} 430 -294 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -200 0 0 {name=MBN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 430 -200 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 -150 3 0 {name=l8 sig_type=std_logic lab=vss}
T {minimum} 430 -164 0 0 0.16 0.16 {}
C {lab_wire.sym} 260 -265 0 0 {name=lw1 sig_type=std_logic lab=db}
C {lab_wire.sym} 480 -265 0 0 {name=lw2 sig_type=std_logic lab=x}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -230 0 0 {name=MWp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 790 -230 2 0 {name=l9 sig_type=std_logic lab=vss}
T {writes win over the keeper} 790 -194 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -90 0 0 {name=MWn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 790 -90 2 0 {name=l10 sig_type=std_logic lab=vss}
T {as MWp} 790 -54 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 0 0 0 {name=MT l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 810 0 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 50 3 0 {name=l12 sig_type=std_logic lab=vss}
T {tail: writes only while g high} 810 36 0 0 0.16 0.16 {}
C {lab_pin.sym} 720 0 0 0 {name=l13 sig_type=std_logic lab=g}
C {lab_wire.sym} 780 -150 0 0 {name=lw3 sig_type=std_logic lab=t}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MKPp l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 950 -300 2 0 {name=l14 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 920 -350 1 0 {name=l15 sig_type=std_logic lab=vdda}
T {weak, long: writes win} 950 -264 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -180 0 0 {name=MKNp l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 950 -180 2 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -130 3 0 {name=l17 sig_type=std_logic lab=vss}
T {weak, long: writes win} 950 -144 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -300 0 0 {name=MKPn l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1110 -300 2 0 {name=l18 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1080 -350 1 0 {name=l19 sig_type=std_logic lab=vdda}
T {as MKPp} 1110 -264 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -180 0 0 {name=MKNn l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1110 -180 2 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 -130 3 0 {name=l21 sig_type=std_logic lab=vss}
T {as MKNp} 1110 -144 0 0 0.16 0.16 {}
C {lab_wire.sym} 960 -240 0 0 {name=lw4 sig_type=std_logic lab=y}
C {lab_wire.sym} 1000 -120 0 0 {name=lw5 sig_type=std_logic lab=yb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -330 0 0 {name=MQP l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1630 -330 2 0 {name=l22 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1600 -380 1 0 {name=l23 sig_type=std_logic lab=vdda}
T {drives the q wire} 1630 -294 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -200 0 0 {name=MQN l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1630 -200 2 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 -150 3 0 {name=l25 sig_type=std_logic lab=vss}
T {half MQP: even q edges} 1630 -164 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cpara.sym} 1780 -200 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1780 -150 3 0 {name=l26 sig_type=std_logic lab=vss}
T {wire to the logic, estimate} 1800 -190 0 0 0.16 0.16 {}
N 220 -330 250 -330 {lab=vdda}
N 220 -360 220 -380 {lab=vdda}
N 220 -200 250 -200 {lab=vss}
N 220 -170 220 -150 {lab=vss}
N 400 -330 430 -330 {lab=vdda}
N 400 -360 400 -380 {lab=vdda}
N 400 -200 430 -200 {lab=vss}
N 400 -170 400 -150 {lab=vss}
N 40 -265 160 -265 {lab=d}
N 160 -330 160 -265 {lab=d}
N 160 -265 160 -200 {lab=d}
N 160 -330 180 -330 {lab=d}
N 160 -200 180 -200 {lab=d}
N 220 -300 220 -265 {lab=db}
N 220 -265 220 -230 {lab=db}
N 220 -265 300 -265 {lab=db}
N 300 -265 340 -265 {lab=db}
N 340 -330 340 -265 {lab=db}
N 340 -265 340 -200 {lab=db}
N 340 -330 360 -330 {lab=db}
N 340 -200 360 -200 {lab=db}
N 400 -300 400 -265 {lab=x}
N 400 -265 400 -230 {lab=x}
N 400 -265 600 -265 {lab=x}
N 600 -265 600 -230 {lab=x}
N 600 -230 720 -230 {lab=x}
N 300 -265 300 -90 {lab=db}
N 300 -90 720 -90 {lab=db}
N 760 -230 790 -230 {lab=vss}
N 760 -90 790 -90 {lab=vss}
N 780 0 810 0 {lab=vss}
N 780 30 780 50 {lab=vss}
N 740 0 720 0 {lab=g}
N 760 -200 780 -200 {lab=t}
N 780 -200 780 -60 {lab=t}
N 760 -60 780 -60 {lab=t}
N 780 -60 780 -30 {lab=t}
N 920 -300 950 -300 {lab=vdda}
N 920 -330 920 -350 {lab=vdda}
N 920 -180 950 -180 {lab=vss}
N 920 -150 920 -130 {lab=vss}
N 1080 -300 1110 -300 {lab=vdda}
N 1080 -330 1080 -350 {lab=vdda}
N 1080 -180 1110 -180 {lab=vss}
N 1080 -150 1080 -130 {lab=vss}
N 760 -260 800 -260 {lab=y}
N 800 -260 800 -240 {lab=y}
N 800 -240 920 -240 {lab=y}
N 920 -270 920 -240 {lab=y}
N 920 -240 920 -210 {lab=y}
N 920 -240 960 -240 {lab=y}
N 960 -240 1000 -240 {lab=y}
N 1000 -300 1000 -240 {lab=y}
N 1000 -240 1000 -180 {lab=y}
N 1000 -300 1040 -300 {lab=y}
N 1000 -180 1040 -180 {lab=y}
N 1080 -270 1080 -240 {lab=yb}
N 1080 -240 1080 -210 {lab=yb}
N 1080 -240 1120 -240 {lab=yb}
N 1120 -240 1120 -120 {lab=yb}
N 760 -120 860 -120 {lab=yb}
N 860 -120 1000 -120 {lab=yb}
N 1000 -120 1120 -120 {lab=yb}
N 860 -120 860 -180 {lab=yb}
N 860 -180 860 -300 {lab=yb}
N 860 -300 880 -300 {lab=yb}
N 860 -180 880 -180 {lab=yb}
N 1600 -330 1630 -330 {lab=vdda}
N 1600 -360 1600 -380 {lab=vdda}
N 1600 -200 1630 -200 {lab=vss}
N 1600 -170 1600 -150 {lab=vss}
N 1000 -300 1000 -480 {lab=y}
N 1000 -480 1540 -480 {lab=y}
N 1540 -480 1540 -330 {lab=y}
N 1540 -330 1540 -200 {lab=y}
N 1540 -330 1560 -330 {lab=y}
N 1540 -200 1560 -200 {lab=y}
N 1600 -300 1600 -265 {lab=q}
N 1600 -265 1600 -230 {lab=q}
N 1600 -265 1780 -265 {lab=q}
N 1780 -265 1840 -265 {lab=q}
N 1780 -265 1780 -230 {lab=q}
N 1780 -170 1780 -150 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=MCT l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 30 1020 0 {lab=t}
C {lab_pin.sym} 1020 0 1 0 {name=lct1 sig_type=std_logic lab=t}
N 980 60 960 60 {lab=pd}
C {lab_pin.sym} 960 60 0 0 {name=lct2 sig_type=std_logic lab=pd}
N 1020 90 1020 110 {lab=vss}
C {lab_pin.sym} 1020 110 3 0 {name=lct3 sig_type=std_logic lab=vss}
N 1020 60 1050 60 {lab=vss}
C {lab_pin.sym} 1050 60 2 0 {name=lct4 sig_type=std_logic lab=vss}
T {0.15u: holds the tail low in power-down, where g is low and t would float (W18)} 1070 40 0 0 0.2 0.2 {}
