v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {latch: pseudo-NMOS sampling latch (technique paper, Section 2.2, Figure 10)} -140 -190 0 0 0.35 0.35 {}
T {front end: pseudo-NMOS DCVSL on the rail pair, always live; ap, an drive only gates, so the ring sees the same load with g high or low
g high: the writes (gates on an, ap) set y, yb and q is held low; g falling: the tail opens, the keeper holds, q shows dp
power-down: loads off, the front end is held by the dn/dp pull-down and the cross pair, yb clamped low, so y high and q low} -140 -140 0 0 0.22 0.22 {}
T {long load: 13 uA on,
18 latches 0.29 mW} 60 65 0 0 0.16 0.16 {}
T {cross pair: full
swing, fast rise} 260 65 0 0 0.16 0.16 {}
T {as MXp} 400 65 0 0 0.16 0.16 {}
T {as MLp} 560 65 0 0 0.16 0.16 {}
T {source on vss:
load on dp fixed} 40 410 0 0 0.16 0.16 {}
T {as MIp} 560 380 0 0 0.16 0.16 {}
T {wider: y also carries
the output gates} 560 225 0 0 0.16 0.16 {}
T {gate on ap only:
load fixed} 930 330 0 0 0.16 0.16 {}
T {tail: writes only
while g high} 930 385 0 0 0.16 0.16 {}
T {minimum: writes win} 1000 75 0 0 0.16 0.16 {}
T {minimum: fast hold} 1000 395 0 0 0.16 0.16 {}
T {as MKPp} 1190 75 0 0 0.16 0.16 {}
T {as MKNp} 1190 395 0 0 0.16 0.16 {}
T {pd: yb low,
y high, q low} 1470 380 0 0 0.16 0.16 {}
T {wide: in series
with MOPp} 1660 10 0 0 0.16 0.16 {}
T {q within 0.3 ns at ss} 1660 110 0 0 0.16 0.16 {}
T {minimum:
q pull-down} 1600 380 0 0 0.16 0.16 {}
T {q low while open} 1800 400 0 0 0.16 0.16 {}
T {wire to the logic,
estimate} 1895 415 0 0 0.16 0.16 {}
T {t is never left floating in power-down: ap and an are complementary there, so MWn ties t to yb (low)
or MWp ties it to y (high); a clamp of t to vss would fight MCL through MWp} 640 520 0 0 0.2 0.2 {}
N 180 30 200 30 {}
N 200 0 200 30 {}
N 300 30 320 30 {}
N 320 0 320 30 {}
N 460 30 480 30 {}
N 480 0 480 30 {}
N 660 30 680 30 {}
N 680 0 680 30 {}
N 180 450 200 450 {}
N 200 450 200 480 {}
N 660 450 680 450 {}
N 680 450 680 480 {}
N 180 60 180 100 {}
N 180 100 300 100 {}
N 300 100 400 100 {}
N 400 30 400 100 {}
N 400 30 420 30 {}
N 300 60 300 100 {}
N 180 100 180 160 {}
N 180 160 180 300 {}
N 180 300 180 420 {}
N 460 60 460 100 {}
N 460 100 660 100 {}
N 660 60 660 100 {}
N 660 100 660 130 {}
N 660 130 660 300 {}
N 660 300 660 350 {}
N 660 350 660 420 {}
N 240 130 660 130 {}
N 240 30 240 130 {}
N 240 30 260 30 {}
N -40 30 140 30 {}
N 580 30 620 30 {}
N -40 450 140 450 {}
N -40 400 600 400 {}
N 600 400 600 450 {}
N 600 450 620 450 {}
N 900 450 920 450 {}
N 920 450 920 480 {}
N 720 300 740 300 {}
N 740 300 740 480 {}
N 900 300 920 300 {}
N 920 300 920 450 {}
N 660 300 680 300 {}
N 180 160 840 160 {}
N 840 160 840 300 {}
N 840 300 860 300 {}
N 720 330 720 360 {}
N 720 360 800 360 {}
N 800 360 900 360 {}
N 900 330 900 360 {}
N 900 360 900 420 {}
N 820 450 860 450 {}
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
N 1460 450 1480 450 {}
N 1480 450 1480 480 {}
N 720 200 720 270 {}
N 720 200 1100 200 {}
N 1100 200 1180 200 {}
N 1180 200 1220 200 {}
N 1220 200 1500 200 {}
N 900 240 900 270 {}
N 900 240 1040 240 {}
N 1040 240 1180 240 {}
N 1180 240 1280 240 {}
N 1280 240 1460 240 {}
N 1460 240 1460 420 {}
N 1380 450 1420 450 {}
N 1580 30 1600 30 {}
N 1600 0 1600 30 {}
N 1580 120 1600 120 {}
N 1600 30 1600 120 {}
N 1580 60 1580 90 {}
N 1580 450 1600 450 {}
N 1600 450 1600 480 {}
N 1780 450 1800 450 {}
N 1800 450 1800 480 {}
N 1500 120 1540 120 {}
N 1500 120 1500 200 {}
N 1500 200 1500 450 {}
N 1500 450 1540 450 {}
N 1500 30 1540 30 {}
N 1700 450 1740 450 {}
N 1580 150 1580 300 {}
N 1580 300 1580 420 {}
N 1580 300 1780 300 {}
N 1780 300 1880 300 {}
N 1880 300 1960 300 {}
N 1780 300 1780 420 {}
N 1880 300 1880 340 {}
N 1880 400 1880 480 {}
N -100 0 180 0 {}
N 180 0 200 0 {}
N 200 0 300 0 {}
N 300 0 320 0 {}
N 320 0 460 0 {}
N 460 0 480 0 {}
N 480 0 660 0 {}
N 660 0 680 0 {}
N 680 0 1100 0 {}
N 1100 0 1120 0 {}
N 1120 0 1280 0 {}
N 1280 0 1300 0 {}
N 1300 0 1580 0 {}
N 1580 0 1600 0 {}
N -100 480 180 480 {}
N 180 480 200 480 {}
N 200 480 660 480 {}
N 660 480 680 480 {}
N 680 480 740 480 {}
N 740 480 900 480 {}
N 900 480 920 480 {}
N 920 480 1100 480 {}
N 1100 480 1120 480 {}
N 1120 480 1280 480 {}
N 1280 480 1300 480 {}
N 1300 480 1460 480 {}
N 1460 480 1480 480 {}
N 1480 480 1580 480 {}
N 1580 480 1600 480 {}
N 1600 480 1780 480 {}
N 1780 480 1800 480 {}
N 1800 480 1880 480 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 30 0 0 {name=MLp l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 30 0 0 {name=MXp l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 30 0 0 {name=MXn l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 30 0 0 {name=MLn l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 450 0 0 {name=MIp l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 450 0 0 {name=MIn l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 180 300 3 0 {name=l1 sig_type=std_logic lab=ap}
C {lab_wire.sym} 660 350 3 0 {name=l2 sig_type=std_logic lab=an}
C {lab_pin.sym} 580 30 0 0 {name=l3 sig_type=std_logic lab=pd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=MWp l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 300 0 0 {name=MWn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 450 0 0 {name=MT l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 800 360 0 0 {name=l4 sig_type=std_logic lab=t}
C {lab_pin.sym} 820 450 0 0 {name=l5 sig_type=std_logic lab=g}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 30 0 0 {name=MKPp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 450 0 0 {name=MKNp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 30 0 0 {name=MKPn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 450 0 0 {name=MKNn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 450 0 0 {name=MCL l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1180 200 0 0 {name=l6 sig_type=std_logic lab=y}
C {lab_wire.sym} 1180 240 0 0 {name=l7 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1380 450 0 0 {name=l8 sig_type=std_logic lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 30 0 0 {name=MOG l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 120 0 0 {name=MOPp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 450 0 0 {name=MONp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 450 0 0 {name=MOGp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1880 370 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1500 30 0 0 {name=l9 sig_type=std_logic lab=g}
C {lab_pin.sym} 1700 450 0 0 {name=l10 sig_type=std_logic lab=g}
C {ipin.sym} -40 450 0 0 {name=p11 sig_type=std_logic lab=dp}
C {ipin.sym} -40 400 0 0 {name=p12 sig_type=std_logic lab=dn}
C {ipin.sym} -40 330 0 0 {name=p13 sig_type=std_logic lab=g}
C {opin.sym} 1960 300 0 0 {name=p14 sig_type=std_logic lab=q}
C {ipin.sym} -40 30 0 0 {name=p15 sig_type=std_logic lab=pd}
C {iopin.sym} -100 0 0 1 {name=p16 sig_type=std_logic lab=vdda}
C {iopin.sym} -100 480 0 1 {name=p17 sig_type=std_logic lab=vss}
