v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gdrv.sch : bank gate driver, closed by in, opened by ctl} -100 -170 0 0 0.35 0.35 {}
T {output g = nor(in, sb)} 300 -100 0 0 0.25 0.25 {}
T {4u: bank B must be open 0.8 ns
before its next close at ss} 500 20 0 0 0.2 0.2 {}
T {4u: with M1, g rises in 0.28 ns at ss} 500 110 0 0 0.2 0.2 {}
T {4u: closes 17 gates
and wire alone} 445 370 0 0 0.2 0.2 {}
T {small: holds g
low once closed} 660 370 0 0 0.2 0.2 {}
T {in buffered twice, so the state never loads in} 60 540 0 0 0.25 0.25 {}
T {small: off the close path} 130 750 0 0 0.2 0.2 {}
T {wire} 300 960 0 0 0.2 0.2 {}
T {wire} 500 960 0 0 0.2 0.2 {}
T {wire} 1110 1000 0 0 0.2 0.2 {}
T {wire} 1660 990 0 0 0.2 0.2 {}
T {state s = nor(ind, sb), sb = not(s or (ctl and inb))} 640 540 0 0 0.25 0.25 {}
T {reset by in: in wins} 690 760 0 0 0.2 0.2 {}
T {set only while
in is low} 1500 710 0 0 0.2 0.2 {}
T {1u: sb falls fast
once ctl rises} 1500 940 0 0 0.2 0.2 {}
T {power-down closes the bank: a defined state with no static current, where in and ctl are both low
and the state element would otherwise hold any level} 640 1110 0 0 0.2 0.2 {}
N 420 30 440 30 {}
N 440 0 440 30 {}
N 420 120 440 120 {}
N 440 30 440 120 {}
N 420 450 440 450 {}
N 440 450 440 480 {}
N 620 450 640 450 {}
N 640 450 640 480 {}
N 420 60 420 75 {}
N 420 75 420 90 {}
N 420 150 420 240 {}
N 420 240 420 420 {}
N 420 240 620 240 {}
N 620 240 800 240 {}
N 620 240 620 420 {}
N 360 120 380 120 {}
N 360 120 360 300 {}
N 360 300 360 450 {}
N 360 450 380 450 {}
N -40 300 60 300 {}
N 60 300 360 300 {}
N 340 30 380 30 {}
N 540 450 580 450 {}
N -40 0 420 0 {}
N 420 0 440 0 {}
N 100 480 420 480 {}
N 420 480 440 480 {}
N 440 480 620 480 {}
N 620 480 640 480 {}
N 60 300 60 840 {}
N 220 630 240 630 {}
N 240 600 240 630 {}
N 220 1050 240 1050 {}
N 240 1050 240 1080 {}
N 220 660 220 840 {}
N 220 840 220 1020 {}
N 160 630 180 630 {}
N 160 630 160 840 {}
N 160 840 160 1050 {}
N 160 1050 180 1050 {}
N 420 630 440 630 {}
N 440 600 440 630 {}
N 420 1050 440 1050 {}
N 440 1050 440 1080 {}
N 420 660 420 840 {}
N 420 840 420 1020 {}
N 360 630 380 630 {}
N 360 630 360 840 {}
N 360 840 360 1050 {}
N 360 1050 380 1050 {}
N 60 840 160 840 {}
N 220 840 290 840 {}
N 290 840 320 840 {}
N 320 840 360 840 {}
N 290 840 290 900 {}
N 290 960 290 1080 {}
N 420 840 490 840 {}
N 490 840 520 840 {}
N 520 840 580 840 {}
N 490 840 490 900 {}
N 490 960 490 1080 {}
N 660 630 680 630 {}
N 680 600 680 630 {}
N 660 720 680 720 {}
N 680 630 680 720 {}
N 660 1050 680 1050 {}
N 680 1050 680 1080 {}
N 860 1050 880 1050 {}
N 880 1050 880 1080 {}
N 1040 1050 1060 1050 {}
N 1060 1050 1060 1080 {}
N 660 660 660 675 {}
N 660 675 660 690 {}
N 660 750 660 900 {}
N 660 900 660 1020 {}
N 580 720 580 840 {}
N 580 840 580 1050 {}
N 580 720 620 720 {}
N 580 1050 620 1050 {}
N 660 900 760 900 {}
N 760 900 860 900 {}
N 860 900 1040 900 {}
N 1040 900 1100 900 {}
N 1100 900 1160 900 {}
N 860 900 860 1020 {}
N 1040 900 1040 1020 {}
N 1100 900 1100 940 {}
N 1100 1000 1100 1080 {}
N 560 630 620 630 {}
N 780 1050 820 1050 {}
N 960 1050 1000 1050 {}
N 1260 630 1280 630 {}
N 1280 600 1280 630 {}
N 1260 720 1280 720 {}
N 1280 630 1280 720 {}
N 1420 720 1440 720 {}
N 1440 600 1440 720 {}
N 1260 1050 1280 1050 {}
N 1280 1050 1280 1080 {}
N 1420 960 1440 960 {}
N 1440 960 1440 1050 {}
N 1420 1050 1440 1050 {}
N 1440 1050 1440 1080 {}
N 1260 660 1260 675 {}
N 1260 675 1260 690 {}
N 1260 675 1340 675 {}
N 1340 675 1420 675 {}
N 1420 675 1420 690 {}
N 1260 750 1260 840 {}
N 1260 840 1260 1020 {}
N 1420 750 1420 840 {}
N 1420 840 1420 930 {}
N 1420 990 1420 1005 {}
N 1420 1005 1420 1020 {}
N 1160 630 1160 900 {}
N 1160 900 1160 1050 {}
N 1160 630 1220 630 {}
N 1160 1050 1220 1050 {}
N 1200 720 1220 720 {}
N 1360 960 1380 960 {}
N 1360 720 1380 720 {}
N 1360 1050 1380 1050 {}
N 1260 840 1420 840 {}
N 1420 840 1480 840 {}
N 1480 840 1640 840 {}
N 1640 840 1640 900 {}
N 1640 960 1640 1080 {}
N 100 600 220 600 {}
N 220 600 240 600 {}
N 240 600 420 600 {}
N 420 600 440 600 {}
N 440 600 660 600 {}
N 660 600 680 600 {}
N 680 600 1260 600 {}
N 1260 600 1280 600 {}
N 1280 600 1440 600 {}
N -40 1080 220 1080 {}
N 220 1080 240 1080 {}
N 240 1080 290 1080 {}
N 290 1080 420 1080 {}
N 420 1080 440 1080 {}
N 440 1080 490 1080 {}
N 490 1080 660 1080 {}
N 660 1080 680 1080 {}
N 680 1080 860 1080 {}
N 860 1080 880 1080 {}
N 880 1080 1040 1080 {}
N 1040 1080 1060 1080 {}
N 1060 1080 1100 1080 {}
N 1100 1080 1260 1080 {}
N 1260 1080 1280 1080 {}
N 1280 1080 1420 1080 {}
N 1420 1080 1440 1080 {}
N 1440 1080 1640 1080 {}
C {ipin.sym} -40 300 0 0 {name=p22 sig_type=std_logic lab=in}
C {ipin.sym} -40 200 0 0 {name=p23 sig_type=std_logic lab=ctl}
C {opin.sym} 800 240 0 0 {name=p24 sig_type=std_logic lab=g}
C {ipin.sym} -40 400 0 0 {name=p25 sig_type=std_logic lab=pd}
C {iopin.sym} -40 0 0 1 {name=p4 sig_type=std_logic lab=vdda}
C {iopin.sym} -40 1080 0 1 {name=p21 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 30 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 120 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 450 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 450 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 420 75 0 0 {name=l1 sig_type=std_logic lab=p1}
C {lab_pin.sym} 340 30 0 0 {name=l2 sig_type=std_logic lab=sb}
C {lab_pin.sym} 540 450 0 0 {name=l3 sig_type=std_logic lab=sb}
C {lab_pin.sym} 100 480 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 630 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1050 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 630 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1050 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 320 840 0 0 {name=l6 sig_type=std_logic lab=inb}
C {sg13g2_pr/cap_cpara.sym} 290 930 0 0 {name=C1 model=cparasitic C=0.3f spiceprefix=X}
C {lab_wire.sym} 520 840 0 0 {name=l7 sig_type=std_logic lab=ind}
C {sg13g2_pr/cap_cpara.sym} 490 930 0 0 {name=C2 model=cparasitic C=0.3f spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 630 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 720 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1050 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1050 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 1050 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 660 675 0 0 {name=l8 sig_type=std_logic lab=p2}
C {lab_wire.sym} 760 900 0 0 {name=l9 sig_type=std_logic lab=s}
C {sg13g2_pr/cap_cpara.sym} 1100 970 0 0 {name=C3 model=cparasitic C=0.3f spiceprefix=X}
C {lab_pin.sym} 560 630 0 0 {name=l10 sig_type=std_logic lab=sb}
C {lab_pin.sym} 780 1050 0 0 {name=l11 sig_type=std_logic lab=sb}
C {lab_pin.sym} 960 1050 0 0 {name=l12 sig_type=std_logic lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 630 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 720 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 720 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1050 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 960 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1050 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1340 675 0 0 {name=l13 sig_type=std_logic lab=p3}
C {lab_wire.sym} 1420 1005 0 0 {name=l14 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1200 720 0 0 {name=l15 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 1360 960 0 0 {name=l16 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 1360 720 0 0 {name=l17 sig_type=std_logic lab=inb}
C {lab_pin.sym} 1360 1050 0 0 {name=l18 sig_type=std_logic lab=inb}
C {lab_wire.sym} 1480 840 0 0 {name=l19 sig_type=std_logic lab=sb}
C {sg13g2_pr/cap_cpara.sym} 1640 930 0 0 {name=C4 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 100 600 0 0 {name=l20 sig_type=std_logic lab=vdda}
