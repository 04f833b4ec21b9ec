v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {jlatch: static latch for one Johnson bit, of the fine latch's own kind} -140 -190 0 0 0.35 0.35 {}
T {d, delayed through two inverters (one N and one P edge, as the fine latch front end) and its inverse set y, yb through NMOS writes
g high: the tail lets the writes flip the keeper and q follows d; g falling: the tail opens, the keeper holds
every node but the tail is driven by a static gate; in power-down MCT holds the tail} -140 -140 0 0 0.22 0.22 {}
T {2x N: even
db edges} 100 65 0 0 0.16 0.16 {}
T {minimum} 120 400 0 0 0.16 0.16 {}
T {as MAP} 310 65 0 0 0.16 0.16 {}
T {minimum} 310 400 0 0 0.16 0.16 {}
T {writes win over
the keeper} 600 255 0 0 0.16 0.16 {}
T {as MWp} 935 336 0 0 0.16 0.16 {}
T {tail: writes only
while g high} 930 385 0 0 0.16 0.16 {}
T {weak, long:
writes win} 990 75 0 0 0.16 0.16 {}
T {weak, long:
writes win} 990 395 0 0 0.16 0.16 {}
T {as MKPp} 1190 75 0 0 0.16 0.16 {}
T {as MKNp} 1190 395 0 0 0.16 0.16 {}
T {drives the q wire} 1530 70 0 0 0.16 0.16 {}
T {half MQP:
even q edges} 1490 383 0 0 0.16 0.16 {}
T {wire to the logic,
estimate} 1595 415 0 0 0.16 0.16 {}
T {0.15u: holds the tail low in power-down,
where g is low and t would float (W18)} 520 520 0 0 0.2 0.2 {}
N 220 30 240 30 {}
N 240 0 240 30 {}
N 220 450 240 450 {}
N 240 450 240 480 {}
N 220 60 220 160 {}
N 220 160 220 420 {}
N 160 30 180 30 {}
N 160 30 160 240 {}
N 160 240 160 450 {}
N 160 450 180 450 {}
N 420 30 440 30 {}
N 440 0 440 30 {}
N 420 450 440 450 {}
N 440 450 440 480 {}
N 420 60 420 300 {}
N 420 300 420 420 {}
N 360 30 380 30 {}
N 360 30 360 160 {}
N 360 160 360 450 {}
N 360 450 380 450 {}
N -40 240 160 240 {}
N 220 160 300 160 {}
N 300 160 360 160 {}
N 360 160 840 160 {}
N 900 450 920 450 {}
N 920 450 920 480 {}
N 640 450 660 450 {}
N 660 450 660 480 {}
N 720 300 740 300 {}
N 740 300 740 480 {}
N 900 300 920 300 {}
N 920 300 920 450 {}
N 420 300 560 300 {}
N 560 300 680 300 {}
N 840 160 840 300 {}
N 840 300 860 300 {}
N 720 330 720 360 {}
N 720 360 800 360 {}
N 800 360 900 360 {}
N 900 330 900 360 {}
N 900 360 900 420 {}
N 640 360 720 360 {}
N 640 360 640 420 {}
N 820 450 860 450 {}
N 580 450 600 450 {}
N 1100 30 1120 30 {}
N 1120 0 1120 30 {}
N 1100 450 1120 450 {}
N 1120 450 1120 480 {}
N 1100 60 1100 200 {}
N 1100 200 1100 420 {}
N 1040 30 1060 30 {}
N 1040 30 1040 240 {}
N 1040 240 1040 450 {}
N 1040 450 1060 450 {}
N 1280 30 1300 30 {}
N 1300 0 1300 30 {}
N 1280 450 1300 450 {}
N 1300 450 1300 480 {}
N 1280 60 1280 240 {}
N 1280 240 1280 420 {}
N 1220 30 1240 30 {}
N 1220 30 1220 200 {}
N 1220 200 1220 450 {}
N 1220 450 1240 450 {}
N 720 200 720 270 {}
N 720 200 1100 200 {}
N 1100 200 1180 200 {}
N 1180 200 1220 200 {}
N 1220 200 1420 200 {}
N 900 240 900 270 {}
N 900 240 1040 240 {}
N 1040 240 1180 240 {}
N 1180 240 1280 240 {}
N 1480 30 1500 30 {}
N 1500 0 1500 30 {}
N 1480 450 1500 450 {}
N 1500 450 1500 480 {}
N 1480 60 1480 300 {}
N 1480 300 1480 420 {}
N 1420 30 1440 30 {}
N 1420 30 1420 200 {}
N 1420 200 1420 450 {}
N 1420 450 1440 450 {}
N 1480 300 1580 300 {}
N 1580 300 1660 300 {}
N 1580 300 1580 340 {}
N 1580 400 1580 480 {}
N -100 0 220 0 {}
N 220 0 240 0 {}
N 240 0 420 0 {}
N 420 0 440 0 {}
N 440 0 1100 0 {}
N 1100 0 1120 0 {}
N 1120 0 1280 0 {}
N 1280 0 1300 0 {}
N 1300 0 1480 0 {}
N 1480 0 1500 0 {}
N -100 480 220 480 {}
N 220 480 240 480 {}
N 240 480 420 480 {}
N 420 480 440 480 {}
N 440 480 640 480 {}
N 640 480 660 480 {}
N 660 480 740 480 {}
N 740 480 900 480 {}
N 900 480 920 480 {}
N 920 480 1100 480 {}
N 1100 480 1120 480 {}
N 1120 480 1280 480 {}
N 1280 480 1300 480 {}
N 1300 480 1480 480 {}
N 1480 480 1500 480 {}
N 1500 480 1580 480 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 30 0 0 {name=MAP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 450 0 0 {name=MAN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 30 0 0 {name=MBP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 450 0 0 {name=MBN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 300 160 0 0 {name=l1 sig_type=std_logic lab=db}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=MWp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 300 0 0 {name=MWn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 450 0 0 {name=MT l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 450 0 0 {name=MCT l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 560 300 0 0 {name=l2 sig_type=std_logic lab=x}
C {lab_wire.sym} 800 360 0 0 {name=l3 sig_type=std_logic lab=t}
C {lab_pin.sym} 820 450 0 0 {name=l4 sig_type=std_logic lab=g}
C {lab_pin.sym} 580 450 0 0 {name=l5 sig_type=std_logic lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 30 0 0 {name=MKPp l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 450 0 0 {name=MKNp l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 30 0 0 {name=MKPn l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 450 0 0 {name=MKNn l=0.2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1180 200 0 0 {name=l6 sig_type=std_logic lab=y}
C {lab_wire.sym} 1180 240 0 0 {name=l7 sig_type=std_logic lab=yb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 30 0 0 {name=MQP l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 450 0 0 {name=MQN l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1580 370 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {ipin.sym} -40 240 0 0 {name=p8 sig_type=std_logic lab=d}
C {ipin.sym} -40 360 0 0 {name=p9 sig_type=std_logic lab=g}
C {opin.sym} 1660 300 0 0 {name=p10 sig_type=std_logic lab=q}
C {ipin.sym} -40 420 0 0 {name=p11 sig_type=std_logic lab=pd}
C {iopin.sym} -100 0 0 1 {name=p12 sig_type=std_logic lab=vdda}
C {iopin.sym} -100 480 0 1 {name=p13 sig_type=std_logic lab=vss}
